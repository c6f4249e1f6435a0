* Master reference with resistor trim

.subckt temtrim_master vdd vss trim0 trim1 trim2 trim3 trim4 trim5 osc_en isplit iosc ibias_n ibias_p icomp vgate

* Set the splitter ladder unit that the oscillator replica copies
.param replica_w=10u replica_l=5u

* Mirror the core current
xmp_diode vp vp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; PMOS unit: 5 uA at gm/ID 13 (L 4 um, gm/ID table), 8 um fingers
xmp_mirror vc vp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; PMOS unit

* Bias the narrow device as a diode under its cascode
xmn_diode vn vn vss vss sg13_lv_nmos w=76u l=2u ng=8 ; IC 0.2 at 5 uA (gm/ID 27 of 32 at L 2 um), L 2 um for a higher VGS than longer devices, 9.5 um fingers inside the model range
xmn_stack vc vc vn vss sg13_lv_nmos w=19u l=1u ng=2 ; cascode unit, only sets the wide device's drain

* Build the wide device from eight copies of the narrow one, K = 8
xmn_wide1 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode
xmn_wide2 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode
xmn_wide3 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode
xmn_wide4 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode
xmn_wide5 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode
xmn_wide6 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode
xmn_wide7 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode
xmn_wide8 dwide vn src vss sg13_lv_nmos w=76u l=2u ng=8 ; same as xmn_diode

* Hold the wide device's drain near vn so that DIBL matches, K = 8 again
xmn_cascode1 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack
xmn_cascode2 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack
xmn_cascode3 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack
xmn_cascode4 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack
xmn_cascode5 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack
xmn_cascode6 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack
xmn_cascode7 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack
xmn_cascode8 vp vc dwide vss sg13_lv_nmos w=19u l=1u ng=2 ; same as xmn_stack

* Fixed part of the degeneration
xr_fixed1 src fixed1 vss rppd w=4u l=31.2u ; 2.05 kOhm, sets the top of the span
xr_fixed2 fixed1 fixed2 vss rppd w=4u l=31.2u ; 2.05 kOhm, sets the top of the span
xr_fixed3 fixed2 fixed3 vss rppd w=4u l=31.2u ; 2.05 kOhm, sets the top of the span
xr_fixed4 fixed3 tap5 vss rppd w=4u l=31.2u ; 2.05 kOhm, sets the top of the span

* Stack the binary trim segments with the MSB on top
* Each switch is 2^(5-k) copies of one device, so its on-resistance stays the same fraction of its
* segment. The MSB switch sits highest and the carries come out slightly small, never large.
xr_bit5_1 tap5 seg5_1 vss rppd w=4u l=2.24u ; trim unit, 163 Ohm, 9 um2 for matching
xr_bit5_2 seg5_1 seg5_2 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_3 seg5_2 seg5_3 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_4 seg5_3 seg5_4 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_5 seg5_4 seg5_5 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_6 seg5_5 seg5_6 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_7 seg5_6 seg5_7 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_8 seg5_7 seg5_8 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_9 seg5_8 seg5_9 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_10 seg5_9 seg5_10 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_11 seg5_10 seg5_11 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_12 seg5_11 seg5_12 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_13 seg5_12 seg5_13 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_14 seg5_13 seg5_14 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_15 seg5_14 seg5_15 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_16 seg5_15 seg5_16 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_17 seg5_16 seg5_17 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_18 seg5_17 seg5_18 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_19 seg5_18 seg5_19 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_20 seg5_19 seg5_20 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_21 seg5_20 seg5_21 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_22 seg5_21 seg5_22 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_23 seg5_22 seg5_23 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_24 seg5_23 seg5_24 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_25 seg5_24 seg5_25 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_26 seg5_25 seg5_26 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_27 seg5_26 seg5_27 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_28 seg5_27 seg5_28 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_29 seg5_28 seg5_29 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_30 seg5_29 seg5_30 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_31 seg5_30 seg5_31 vss rppd w=4u l=2.24u ; trim unit
xr_bit5_32 seg5_31 tap4 vss rppd w=4u l=2.24u ; trim unit
xsw_bit5 tap5 trim5 tap4 vss sg13_lv_nmos w=1.73u l=0.13u m=1 ; switch unit, 0.075 of its segment at typical

xr_bit4_1 tap4 seg4_1 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_2 seg4_1 seg4_2 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_3 seg4_2 seg4_3 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_4 seg4_3 seg4_4 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_5 seg4_4 seg4_5 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_6 seg4_5 seg4_6 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_7 seg4_6 seg4_7 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_8 seg4_7 seg4_8 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_9 seg4_8 seg4_9 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_10 seg4_9 seg4_10 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_11 seg4_10 seg4_11 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_12 seg4_11 seg4_12 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_13 seg4_12 seg4_13 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_14 seg4_13 seg4_14 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_15 seg4_14 seg4_15 vss rppd w=4u l=2.24u ; trim unit
xr_bit4_16 seg4_15 tap3 vss rppd w=4u l=2.24u ; trim unit
xsw_bit4 tap4 trim4 tap3 vss sg13_lv_nmos w=1.73u l=0.13u m=2 ; switch unit

xr_bit3_1 tap3 seg3_1 vss rppd w=4u l=2.24u ; trim unit
xr_bit3_2 seg3_1 seg3_2 vss rppd w=4u l=2.24u ; trim unit
xr_bit3_3 seg3_2 seg3_3 vss rppd w=4u l=2.24u ; trim unit
xr_bit3_4 seg3_3 seg3_4 vss rppd w=4u l=2.24u ; trim unit
xr_bit3_5 seg3_4 seg3_5 vss rppd w=4u l=2.24u ; trim unit
xr_bit3_6 seg3_5 seg3_6 vss rppd w=4u l=2.24u ; trim unit
xr_bit3_7 seg3_6 seg3_7 vss rppd w=4u l=2.24u ; trim unit
xr_bit3_8 seg3_7 tap2 vss rppd w=4u l=2.24u ; trim unit
xsw_bit3 tap3 trim3 tap2 vss sg13_lv_nmos w=1.73u l=0.13u m=4 ; switch unit

xr_bit2_1 tap2 seg2_1 vss rppd w=4u l=2.24u ; trim unit
xr_bit2_2 seg2_1 seg2_2 vss rppd w=4u l=2.24u ; trim unit
xr_bit2_3 seg2_2 seg2_3 vss rppd w=4u l=2.24u ; trim unit
xr_bit2_4 seg2_3 tap1 vss rppd w=4u l=2.24u ; trim unit
xsw_bit2 tap2 trim2 tap1 vss sg13_lv_nmos w=1.73u l=0.13u m=8 ; switch unit

xr_bit1_1 tap1 seg1_1 vss rppd w=4u l=2.24u ; trim unit
xr_bit1_2 seg1_1 tap0 vss rppd w=4u l=2.24u ; trim unit
xsw_bit1 tap1 trim1 tap0 vss sg13_lv_nmos w=1.73u l=0.13u m=16 ; switch unit

xr_bit0_1 tap0 vss vss rppd w=4u l=2.24u ; trim unit
xsw_bit0 tap0 trim0 vss vss sg13_lv_nmos w=1.73u l=0.13u m=32 ; switch unit

* Kick the core while vn is low
xms_pull1 start vss pull vdd sg13_lv_pmos w=0.15u l=20u ; 0.1 to 0.2 uA pull-up, long and narrow
xms_pull2 pull vss vdd vdd sg13_lv_pmos w=0.15u l=20u ; second half of the pull-up
xms_sense start vn vss vss sg13_lv_nmos w=16u l=2u ng=2 ; sinks about 1 uA once the core runs, several times the pull-up
xms_kick vp start vc vss sg13_lv_nmos w=1u l=0.5u ; injects microamps from vp into vc

* Copy the master current to the outputs
xmp_split isplit vp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; two PMOS units, 256 um2 gives 0.8 % at 3 sigma against xmp_osc
xmp_osc dosc vp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; same as xmp_split, placed beside it
xmp_bias ibias_n vp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; PMOS unit
xmp_sink sink vp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; PMOS unit

* Pass the oscillator copy through the splitter replica
xmp_replica osc_out vgate dosc vdd sg13_lv_pmos w={replica_w} l={replica_l} ; one splitter unit
xsw_osc osc_out osc_en iosc vss sg13_lv_nmos w=4u l=0.13u ; 150 Ohm, below the replica so dosc does not move

* Sink the comparator and buffer currents
xmn_sink sink sink vss vss sg13_lv_nmos w=4u l=4u ; gm/ID 10 at 5 uA (L 4 um, gm/ID table), away from the weak-inversion core
xmn_bias ibias_p sink vss vss sg13_lv_nmos w=4u l=4u ; same as xmn_sink
xmn_comp comp_drain sink vss vss sg13_lv_nmos w=8u l=4u ng=2 ; two xmn_sink units
xsw_comp icomp osc_en comp_drain vss sg13_lv_nmos w=2u l=0.13u ; 300 Ohm, cuts icomp

* Estimate the wire loads
Cw_vp vp vss 12f ; 120 um along the PMOS row
Cw_vn vn vss 15f ; 150 um along the NMOS row
Cw_vc vc vss 5f ; 50 um
Cw_dwide dwide vss 5f ; 50 um
Cw_src src vss 5f ; 50 um to the resistor array
Cw_start start vss 2f ; 20 um
Cw_dosc dosc vss 3f ; 30 um
Cw_osc_out osc_out vss 2f ; 20 um
Cw_sink sink vss 5f ; 50 um
Cw_comp_drain comp_drain vss 2f ; 20 um

.ends temtrim_master
