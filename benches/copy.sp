User copies of the bias lines against the splitter output

.include benches/master_fixture.inc
.include benches/code_drivers.inc

* Splitter and buffer, output current read at the splitter's out port
Xsplitter vdd iin out_port dump 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Vout out_port out 0
Xbuffer vdd 0 out out pforce pforce dump dump vbn vbp ibias_n ibias_p vbn vbp dgate dgate temtrim_buffer
Cload_n vbn 0 10p
Cload_p vbp 0 10p

* One user copy on each line, drain from a bench source
Xcopy_n copy_n vbn 0 0 sg13_lv_nmos w=6u l=8u
Vcopy_n copy_n 0 0.3
Xcopy_p copy_p vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4
Vcopy_p copy_p 0 0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) i(vout) i(vcopy_n) i(vcopy_p) v(out) v(pforce) @n.xbuffer.xnforce.nsg13_lv_nmos[vdss]
.include benches/calibrate.ctl

* Set full scale
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  alter vcode$k dc = $supply
end

* Find the force levels
op
let force = v(out)
set force_n = "$&force"
let force = $supply - v(pforce)
set force_p = "$&force"
let margin = 1000 * (v(out) - @n.xbuffer.xnforce.nsg13_lv_nmos[vdss])
echo "force_margin_mv = $&margin"
destroy
echo "copy: force levels $force_n V and $force_p V below the supply"

setplot new
set results = $curplot
let drain_case = vector(4)
let drain_v = vector(4)
let drain_p_v = vector(4)
let output_current = vector(4)
let copy_n_current = vector(4)
let copy_p_current = vector(4)

* Read both copies at each drain, the p copy's drain that far below the supply
set drains = ( 0.3 0.6 0.9 $force_n )
set drains_p = ( 0.3 0.6 0.9 $force_p )
foreach case 0 1 2 3
  let index = $case + 1
  set drain_n = "$drains[$&index]"
  set drain_p = "$drains_p[$&index]"
  alter vcopy_n dc = $drain_n
  let level = $supply - $drain_p
  alter vcopy_p dc = $&level
  op
  let output = i(vout)
  let copy_n = -i(vcopy_n)
  let copy_p = i(vcopy_p)
  set point = $curplot
  setplot $results
  let drain_case[$case] = $case
  let drain_v[$case] = $drain_n
  let drain_p_v[$case] = $drain_p
  let output_current[$case] = {$point}.output
  let copy_n_current[$case] = {$point}.copy_n
  let copy_p_current[$case] = {$point}.copy_p
  destroy $point
end

setscale drain_case
wrdata copy.txt drain_v drain_p_v output_current copy_n_current copy_p_current
.endc
.end
