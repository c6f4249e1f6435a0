* Master start-up from 0 V on a 10 us supply ramp at trim codes 100000 and 000000

* Ramp the supply from 0 V
* The operating point after each transient takes the dc value, the full supply.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* Hold the code and the enable with kit buffers on the same supply
* Bit 5 follows the supply through ecode5, whose gain the control block sets to 0 for code 000000.
ecode5 code5 0 vdd 0 1
xdrive0 trim0 0 vdd 0 sg13g2_buf_1
xdrive1 trim1 0 vdd 0 sg13g2_buf_1
xdrive2 trim2 0 vdd 0 sg13g2_buf_1
xdrive3 trim3 0 vdd 0 sg13g2_buf_1
xdrive4 trim4 0 vdd 0 sg13g2_buf_1
xdrive5 trim5 code5 vdd 0 sg13g2_buf_1
xdrive_enable osc_en vdd vdd 0 sg13g2_buf_1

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
set wr_singlescale
set wr_vecnames
save @n.xsplit_unit.nsg13_lv_pmos[ids] @n.xdut.xms_kick.nsg13_lv_nmos[ids]

* Start at each code, then read the same code's operating point
foreach code 100000 000000
  if $code = 0
    alter ecode5 gain = 0
  end
  tran 10n 40u
  let isplit_ua = abs(@n.xsplit_unit.nsg13_lv_pmos[ids]) * 1e6
  let kick_na = abs(@n.xdut.xms_kick.nsg13_lv_nmos[ids]) * 1e9
  wrdata startup_{$code}.txt isplit_ua kick_na
  op
  let dc_ua = abs(@n.xsplit_unit.nsg13_lv_pmos[ids]) * 1e6
  echo "dc_ua_$code = $&dc_ua"
end
.endc
.end
