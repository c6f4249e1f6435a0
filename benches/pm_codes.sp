Buffer loop phase margins at every octave code

.include benches/master_fixture.inc
.include benches/code_drivers.inc
.include benches/pm_loops.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) v(force_n) v(line_n) v(xbuffer.nref) v(amp_n) v(amp_p) v(line_p) v(amp_d) v(line_d) i(vbreak_n) i(vbreak_p) i(vbreak_d)
.include benches/calibrate.ctl

setplot new
set levels = $curplot
let level_code = vector(14)
let force_level = vector(14)
let reference_level = vector(14)
let gate_level = vector(14)
let point = 0

* Break one loop at a time at each code, from code 0 where the dump carries all of the input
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
  let gate = v(line_n)
  set operating = $curplot
  setplot $levels
  let level_code[point] = $code
  let force_level[point] = {$operating}.force
  let reference_level[point] = {$operating}.reference
  let gate_level[point] = {$operating}.gate
  let point = point + 1
  destroy $operating

  foreach loop n p d
    .include benches/pm_break.ctl
  end
end

setplot $levels
setscale level_code
wrdata pm_levels.txt force_level reference_level gate_level
.endc
.end
