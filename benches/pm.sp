Buffer loop phase margins at full scale and 1/16

.include benches/master_fixture.inc
.include benches/code_drivers.inc
.include benches/pm_loops.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) v(amp_n) v(line_n) v(amp_p) v(line_p) v(amp_d) v(line_d) i(vbreak_n) i(vbreak_p) i(vbreak_d)
.include benches/calibrate.ctl

* Break one loop at a time at each code, with the other two closed
foreach code 4095 256
  echo "pm: code $code"
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = floor($code / 2^$bit) % 2 * $supply
    alter vcode$bit dc = $&level
  end
  foreach loop n p
    .include benches/pm_break.ctl
  end
end
.endc
.end
