Buffer loop phase margins at every octave code

.include benches/master_fixture.inc
.include benches/code_drivers.inc
.include benches/pm_loops.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) v(force_n) v(sense_n) v(force_p) v(sense_p) v(force_d) v(sense_d) v(vbn) v(xbuffer.nref)
.include benches/calibrate.ctl

setplot new
set levels = $curplot
let level_code = vector(14)
let force_level = vector(14)
let reference_level = vector(14)
let gate_level = vector(14)
let point = 0

* Open one loop at a time at each code, from code 0 where the dump carries all of the input
foreach code 0 1 2 4 8 16 32 64 128 256 512 1024 2048 4095
  echo "pm_codes: code $code"
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = floor($code / 2^$bit) % 2 * $supply
    alter vcode$bit dc = $&level
  end

  * record where the n loop holds its force node
  op
  let force = v(force_n)
  let reference = v(xbuffer.nref)
  let gate = v(vbn)
  set operating = $curplot
  setplot $levels
  let level_code[point] = $code
  let force_level[point] = {$operating}.force
  let reference_level[point] = {$operating}.reference
  let gate_level[point] = {$operating}.gate
  let point = point + 1
  destroy $operating

  foreach loop n p d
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

setplot $levels
setscale level_code
wrdata pm_levels.txt force_level reference_level gate_level
.endc
.end
