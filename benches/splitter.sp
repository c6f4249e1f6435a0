Drawn splitter taps, each alone, against the ideal octave share

.include benches/code_drivers.inc

Vsupply vdd 0 {vdd}

* Feed a fixed 10 uA through a bench mirror
* L = 1 um at gm/ID 15 needs 18.4 um at slow_cold (mos.csv), about 0.13 V of saturation voltage
* against the 0.29 V left above the splitter input there.
Ireference reference 0 10u
Xmirror_diode reference reference vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ; gm/ID 15, L 1 um
Xmirror_copy feed reference vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ; gm/ID 15, L 1 um
Vinput feed iin 0

* Hold out and dump at the buffer's force level
Vlevel level 0 0.3
Voutput out level 0
Xsplitter vdd iin out level 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vinput) i(voutput)
op
let supply = v(vdd)
set supply = "$&supply"
setplot new
set results = $curplot
let tap = vector(8)
let input_current = vector(8)
let tap_current = vector(8)
let index = 0

* Set each of the top 8 taps alone
foreach k 11 10 9 8 7 6 5 4
  echo "splitter: tap $k"
  alter vcode$k dc = $supply
  op
  let input = i(vinput)
  let output = i(voutput)
  set point = $curplot
  setplot $results
  let tap[index] = $k
  let input_current[index] = {$point}.input
  let tap_current[index] = {$point}.output
  let index = index + 1
  destroy $point
  alter vcode$k dc = 0
end

setscale tap
wrdata splitter.txt input_current tap_current
.endc
.end
