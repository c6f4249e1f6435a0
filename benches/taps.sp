Splitter taps, each alone, against the ideal octave share

.include benches/master_fixture.inc
.include benches/code_drivers.inc

* Splitter terminated by the buffer and its dump sink, tap current read at the out port
Xsplitter vdd iin out_port dump 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Vtap out_port out 0
Xbuffer vdd 0 out out pforce pforce dump dump vbn vbp ibias_n ibias_p vbn vbp dgate dgate temtrim_buffer
Cload_n vbn 0 10p
Cload_p vbp 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(dump) i(visplit) i(vtap)
.include benches/calibrate.ctl


setplot new
set results = $curplot
let tap = vector(12)
let input_current = vector(12)
let tap_current = vector(12)
let out_dump_mv = vector(2)

* Set each tap alone
foreach k 11 10 9 8 7 6 5 4 3 2 1 0
  echo "taps: tap $k"
  alter vcode$k dc = $supply
  op
  let input = i(visplit)
  let output = i(vtap)
  let levels = 1000 * (v(out) - v(dump))
  set point = $curplot
  setplot $results
  let tap[$k] = $k
  let input_current[$k] = {$point}.input
  let tap_current[$k] = {$point}.output
  if $k = 8
    let out_dump_mv[0] = {$point}.levels
  end
  destroy $point
  alter vcode$k dc = 0
end

* Set full scale
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  alter vcode$k dc = $supply
end
op
let levels = 1000 * (v(out) - v(dump))
set point = $curplot
setplot $results
let out_dump_mv[1] = {$point}.levels
let level_case = vector(2)

setscale tap
wrdata taps.txt input_current tap_current
setscale level_case
wrdata taps_levels.txt out_dump_mv
.endc
.end
