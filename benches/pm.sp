Buffer loop phase margins at full scale and 1/16

.include benches/master_fixture.inc
.include benches/code_drivers.inc
.include benches/pm_loops.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(force_n) v(sense_n) v(force_p) v(sense_p)
op
let supply = v(vdd)
set supply = "$&supply"

* Open the n and p loops at each code in turn
foreach code 4095 256
  echo "pm: code $code"
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = floor($code / 2^$bit) % 2 * $supply
    alter vcode$bit dc = $&level
  end
  foreach loop n p
    alter vinject_n acmag = 0
    alter vinject_p acmag = 0
    alter vinject_d acmag = 0
    alter vinject_$loop acmag = 1
    ac dec 20 0.01 1g
    let gain_re = real(-v(force_$loop) / v(sense_$loop))
    let gain_im = imag(-v(force_$loop) / v(sense_$loop))
    wrdata pm_{$loop}_{$code}.txt gain_re gain_im
    destroy
  end
end
.endc
.end
