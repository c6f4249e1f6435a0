* Ramp comparator
.subckt temtrim_comparator vdd vss inp inn out icomp

* Bias
xmp_bias icomp icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 10 uA diode at gm/ID 15 (mos.csv L=0.5), copies keep 0.16 V at slow_cold
xmp_tail tail icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 1:1 copy of the diode, 10 uA tail

* Input pair
xmp_input_plus load_plus inp tail vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; gm/ID 20 at 5 uA, 4 um2 for 1.1 mV sigma
xmp_input_minus load_minus inn tail vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; matched to xmp_input_plus

* Diode loads with weak cross-coupling
xmn_load_plus load_plus load_plus vss vss sg13_lv_nmos w=1u l=0.25u ; gm/ID 15 at 4.3 uA, short L for a 0.25 ns pole, most of the offset
xmn_load_minus load_minus load_minus vss vss sg13_lv_nmos w=1u l=0.25u ; matched to xmn_load_plus
xmn_cross_plus load_plus load_minus vss vss sg13_lv_nmos w=0.15u l=0.25u ; 0.15 of the diode, gain 1/(1-0.15) without latching
xmn_cross_minus load_minus load_plus vss vss sg13_lv_nmos w=0.15u l=0.25u ; matched to xmn_cross_plus

* Copies into the summing node
xmn_copy_plus mirror load_plus vss vss sg13_lv_nmos w=0.8u l=0.25u ; 0.8 of the diode current, sized for the 40 uA budget
xmn_copy_minus sum load_minus vss vss sg13_lv_nmos w=0.8u l=0.25u ; matched to xmn_copy_plus
xmp_mirror_diode mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.25u ; gm/ID 12 at 3.5 uA, small for a fast mirror pole
xmp_mirror_out sum mirror vdd vdd sg13_lv_pmos w=1u l=0.25u ; matched to xmp_mirror_diode

* Transimpedance stage
xmn_amplifier amplified sum vss vss sg13_lv_nmos w=0.15u l=0.25u ; minimum width, L=0.25 limits the crowbar current near threshold
xmp_amplifier amplified sum vdd vdd sg13_lv_pmos w=1.8u l=0.25u ; 12 times xmn_amplifier puts the threshold near the mirror node at typical
xmn_feedback sum vdd amplified vss sg13_lv_nmos w=0.15u l=10u ; long transmission gate, about 100 kOhm of feedback
xmp_feedback sum vss amplified vdd sg13_lv_pmos w=0.15u l=10u ; pair of xmn_feedback
xmp_clamp_up amplified amplified sum sum sg13_lv_pmos w=0.15u l=0.13u ; minimum clamp, keeps the stage out of saturation far from the trip
xmp_clamp_down sum sum amplified amplified sg13_lv_pmos w=0.15u l=0.13u ; reverse clamp

* Gain inverters
* There is no release hysteresis. Its switch on the summing node made the transient stop with
* 'timestep too small' at the trips, and the ramp cell's stretch rides out a short release.
xmn_gain_first gain_first amplified vss vss sg13_lv_nmos w=0.15u l=0.13u ; same 1:12 ratio as the amplifier, threshold near its output at balance
xmp_gain_first gain_first amplified vdd vdd sg13_lv_pmos w=1.8u l=0.13u ; short L for speed
xmn_gain_second gain_second gain_first vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
xmp_gain_second gain_second gain_first vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xmn_gain_third gain_third gain_second vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
xmp_gain_third gain_third gain_second vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges

* Bias detect
xmp_detect detect icomp vdd vdd sg13_lv_pmos w=1.5u l=0.5u ; 1.5 uA copy of the bias
xmn_detect_pull detect vdd detect_stack vss sg13_lv_nmos w=0.15u l=10u ; weak pull-down, under 1 uA with xmn_detect_stack
xmn_detect_stack detect_stack vdd vss vss sg13_lv_nmos w=0.15u l=10u ; second half of the pull-down
xmn_detect_invert detect_n detect vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum inverter
xmp_detect_invert detect_n detect vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum inverter

* Output, low whenever the bias is cut
xmn_output out gain_third vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the ramp cell's fire gate
xmn_output_hold out detect_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds out low without bias
xmp_output output_stack gain_third vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 4 times the NMOS
xmp_output_enable out detect_n output_stack vdd sg13_lv_pmos w=2u l=0.13u ; series pair

* Wire loads
Cw_load_plus load_plus vss 2f
Cw_load_minus load_minus vss 2f
Cw_mirror mirror vss 1f
Cw_sum sum vss 1f
Cw_amplified amplified vss 1f
.ends
