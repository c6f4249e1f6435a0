Buffer loop phase margins at full scale and 1/16

.include benches/master_fixture.inc
.include benches/code_drivers.inc
.include benches/pm_loops.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) v(force_n) v(sense_n) v(force_p) v(sense_p)
.include benches/calibrate.ctl

* Open one loop at a time at each code, with the other two closed
foreach code 4095 256
  echo "pm: code $code"
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = floor($code / 2^$bit) % 2 * $supply
    alter vcode$bit dc = $&level
  end
  foreach loop n p
    foreach other n p d
      alter vinject_$other acmag = 0
      alter lopen_$other = 1e-12
      alter cinject_$other = 1e-18
    end
    alter vinject_$loop acmag = 1
    alter lopen_$loop = 1e12
    alter cinject_$loop = 1
    ac dec 20 0.01 1g
    let gain_re = real(-v(force_$loop) / v(sense_$loop))
    let gain_im = imag(-v(force_$loop) / v(sense_$loop))
    wrdata pm_{$loop}_{$code}.txt gain_re gain_im
    destroy
  end
end
.endc
.end
