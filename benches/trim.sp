* Master trim sweep over all 64 codes

* Power the master
vsupply vdd 0 {vdd}

* Drive the trim code and the enable through kit buffers
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
venable enable 0 {vdd}
xdrive0 trim0 code0 vdd 0 sg13g2_buf_1
xdrive1 trim1 code1 vdd 0 sg13g2_buf_1
xdrive2 trim2 code2 vdd 0 sg13g2_buf_1
xdrive3 trim3 code3 vdd 0 sg13g2_buf_1
xdrive4 trim4 code4 vdd 0 sg13g2_buf_1
xdrive5 trim5 code5 vdd 0 sg13g2_buf_1
xdrive_enable osc_en enable vdd 0 sg13g2_buf_1

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 osc_en isplit iosc ibias_n ibias_p icomp 0 temtrim_master

* Load isplit with one splitter ladder unit draining into a diode near 0.3 V
.param unit_w=10u unit_l=5u
xsplit_unit split_out 0 isplit vdd sg13_lv_pmos w={unit_w} l={unit_l}
xsplit_load split_out split_out 0 0 sg13_lv_nmos w=8u l=2u

* Hold the ramp capacitor at 0.2 V
xramp_cap iosc 0 cap_cmim w=40u l=40u
xramp_hold iosc ramp_ref 0 rppd w=2u l=7u
vramp_ref ramp_ref 0 0.2

* Load the bias and comparator ports with diodes
xbias_n_load ibias_n ibias_n 0 0 sg13_lv_nmos w=4u l=4u
xbias_p_load ibias_p ibias_p vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xcomp_load icomp icomp vdd vdd sg13_lv_pmos w=32u l=4u ng=4

.control
set num_threads=1
save vdd @n.xsplit_unit.nsg13_lv_pmos[ids] @n.xdut.xmp_split.nsg13_lv_pmos[ids] @n.xdut.xmp_osc.nsg13_lv_pmos[ids]

* Read the supply level for the code drivers
op
let supply_level = v(vdd)
set first = $curplot
setplot new
set sweep = $curplot
let supply = {$first}.supply_level
let current = vector(64)
let copy_match = vector(64)

* Step through every code
let code = 0
while code < 64
  let level0 = supply * (code - 2 * floor(code / 2))
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let level5 = supply * floor(code / 32)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5
  op
  let sourced = abs(@n.xsplit_unit.nsg13_lv_pmos[ids])
  let copy_ratio = @n.xdut.xmp_osc.nsg13_lv_pmos[ids] / @n.xdut.xmp_split.nsg13_lv_pmos[ids]
  set point = $curplot
  setplot $sweep
  let current[code] = {$point}.sourced * 1e6
  let copy_match[code] = 100 * ({$point}.copy_ratio - 1)
  destroy $point
  let code = code + 1
end

* Print the oscillator copy against the splitter copy at the reset code
let reset_match = copy_match[32]
echo "copy_match_pct = $&reset_match"

* Write the currents for the figures
let code = vector(64)
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim.txt current copy_match
.endc
.end
