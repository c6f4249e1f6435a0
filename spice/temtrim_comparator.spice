* Ramp comparator
.subckt temtrim_comparator vdd vss inp inn out icomp chop osc_en

* Enable
xmn_enable_invert enable_n osc_en vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
xmp_enable_invert enable_n osc_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xmp_bias_off icomp osc_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds every PMOS source off while disabled

* Chop phases
xmn_chop_invert chop_n chop vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
xmp_chop_invert chop_n chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xmn_chop_buffer chop_p chop_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
xmp_chop_buffer chop_p chop_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xmn_late_first late_first chop_p vss vss sg13_lv_nmos w=0.3u l=2u ; L=2 um, about 0.7 ns a stage, four stages outlast the glitch
xmp_late_first late_first chop_p vdd vdd sg13_lv_pmos w=0.6u l=2u ; as xmn_late_first
xmn_late_second late_second late_first vss vss sg13_lv_nmos w=0.3u l=2u ; as xmn_late_first
xmp_late_second late_second late_first vdd vdd sg13_lv_pmos w=0.6u l=2u ; as xmn_late_first
xmn_late_third late_n late_second vss vss sg13_lv_nmos w=0.3u l=2u ; as xmn_late_first
xmp_late_third late_n late_second vdd vdd sg13_lv_pmos w=0.6u l=2u ; as xmn_late_first
xmn_late_fourth late late_n vss vss sg13_lv_nmos w=0.3u l=2u ; as xmn_late_first
xmp_late_fourth late late_n vdd vdd sg13_lv_pmos w=0.6u l=2u ; as xmn_late_first

* Input chopper
xmn_pass_plus gate_plus chop_n inp vss sg13_lv_nmos w=4u l=0.13u ; NMOS alone, the inputs stay below 0.45 V
xmn_swap_plus gate_plus chop_p inn vss sg13_lv_nmos w=4u l=0.13u ; as xmn_pass_plus
xmn_pass_minus gate_minus chop_n inn vss sg13_lv_nmos w=4u l=0.13u ; as xmn_pass_plus
xmn_swap_minus gate_minus chop_p inp vss sg13_lv_nmos w=4u l=0.13u ; as xmn_pass_plus

* Bias
xmp_bias icomp icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 10 uA diode at gm/ID 15 (mos.csv L=0.5), copies keep 0.16 V at slow_cold
xmp_tail tail icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 1:1 copy of the diode, 10 uA tail

* Input pair
xmp_input_plus load_plus gate_plus tail vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; gm/ID 20 at 5 uA
xmp_input_minus load_minus gate_minus tail vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; matched to xmp_input_plus

* Diode loads with weak cross-coupling
xmn_load_plus load_plus load_plus vss vss sg13_lv_nmos w=1u l=0.25u ; gm/ID 15 at 4.3 uA, short L for a 0.25 ns pole
xmn_load_minus load_minus load_minus vss vss sg13_lv_nmos w=1u l=0.25u ; matched to xmn_load_plus
xmn_cross_plus load_plus load_minus vss vss sg13_lv_nmos w=0.15u l=0.25u ; 0.15 of the diode, gain 1/(1-0.15) without latching
xmn_cross_minus load_minus load_plus vss vss sg13_lv_nmos w=0.15u l=0.25u ; matched to xmn_cross_plus

* Copies and the PMOS mirror, chopped as pairs
* In either state the side that carries the ramp feeds the mirror's diode, so the summing node and
* the stages after it always switch the same way.
xmn_copy_plus side_plus load_plus vss vss sg13_lv_nmos w=1.6u l=0.5u ; 0.8 of the diode current
xmn_copy_minus side_minus load_minus vss vss sg13_lv_nmos w=1.6u l=0.5u ; matched to xmn_copy_plus
xmp_mirror_plus side_plus mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ; gm/ID 12 at 3.5 uA
xmp_mirror_minus side_minus mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ; matched to xmp_mirror_plus

* Mirror switches, transmission gates for the 0.5 to 0.7 V levels at slow_cold
xmn_diode_plus side_plus chop_n mirror vss sg13_lv_nmos w=0.3u l=0.13u ; gate line only, no DC current, small for the summing node's load
xmp_diode_plus side_plus chop_p mirror vdd sg13_lv_pmos w=0.3u l=0.13u ; pair of xmn_diode_plus
xmn_diode_minus side_minus chop_p mirror vss sg13_lv_nmos w=0.3u l=0.13u ; as xmn_diode_plus
xmp_diode_minus side_minus chop_n mirror vdd sg13_lv_pmos w=0.3u l=0.13u ; as xmp_diode_plus
xmn_sum_plus side_plus chop_p sum vss sg13_lv_nmos w=0.6u l=0.13u ; in series with a current source, so its resistance hardly matters
xmp_sum_plus side_plus chop_n sum vdd sg13_lv_pmos w=0.6u l=0.13u ; pair of xmn_sum_plus
xmn_sum_minus side_minus chop_n sum vss sg13_lv_nmos w=0.6u l=0.13u ; as xmn_sum_plus
xmp_sum_minus side_minus chop_p sum vdd sg13_lv_pmos w=0.6u l=0.13u ; as xmp_sum_plus

* Transimpedance stage, its supply cut and its input held low while disabled
xmp_amp_head amp_head enable_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u ; twice xmp_amplifier, about 0.1 V drop
xmn_amplifier amplified sum vss vss sg13_lv_nmos w=0.15u l=0.25u ; minimum width
xmp_amplifier amplified sum amp_head vdd sg13_lv_pmos w=1.8u l=0.25u ; 12 times xmn_amplifier
xmn_feedback sum vdd amplified vss sg13_lv_nmos w=0.15u l=10u ; about 100 kOhm of feedback
xmp_feedback sum vss amplified vdd sg13_lv_pmos w=0.15u l=10u ; pair of xmn_feedback
xmp_clamp_up amplified amplified sum sum sg13_lv_pmos w=0.15u l=0.13u ; minimum clamp
xmp_clamp_down sum sum amplified amplified sg13_lv_pmos w=0.15u l=0.13u ; reverse clamp
xmn_sum_hold sum enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds the summing node low while disabled

* Gain inverters
xmn_gain_first gain_first amplified vss vss sg13_lv_nmos w=0.15u l=0.13u ; 1:12
xmp_gain_first gain_first amplified vdd vdd sg13_lv_pmos w=1.8u l=0.13u ; short L for speed
xmn_gain_second gain_second gain_first vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
xmp_gain_second gain_second gain_first vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1
xmn_gain_third gain_third gain_second vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
xmp_gain_third gain_third gain_second vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1

* Blank while the chop states settle, agree = not(chop_p.late_n + chop_n.late)
* Each chop edge passes the summing node through the opposite polarity for about a nanosecond,
* while the loads swap. out is held low until late has followed chop, about 3 ns, so that the
* glitch can't fire a second discharge.
xmn_agree_a1 agree chop_p agree_a vss sg13_lv_nmos w=0.6u l=0.13u ; series pair
xmn_agree_a2 agree_a late_n vss vss sg13_lv_nmos w=0.6u l=0.13u ; series pair
xmn_agree_b1 agree chop_n agree_b vss sg13_lv_nmos w=0.6u l=0.13u ; series pair
xmn_agree_b2 agree_b late vss vss sg13_lv_nmos w=0.6u l=0.13u ; series pair
xmp_agree_a1 agree_up chop_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; parallel pair, then series
xmp_agree_a2 agree_up late_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; parallel pair
xmp_agree_b1 agree chop_n agree_up vdd sg13_lv_pmos w=1.2u l=0.13u ; parallel pair
xmp_agree_b2 agree late agree_up vdd sg13_lv_pmos w=1.2u l=0.13u ; parallel pair

* Hold out low while blanked or disabled, hold = nand(agree, osc_en)
xmn_hold_agree hold agree hold_stack vss sg13_lv_nmos w=0.6u l=0.13u ; series pair
xmn_hold_enable hold_stack osc_en vss vss sg13_lv_nmos w=0.6u l=0.13u ; series pair
xmp_hold_agree hold agree vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; parallel pair
xmp_hold_enable hold osc_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; parallel pair

* Output, out = nor(gain_third, hold)
xmn_output out gain_third vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the ramp cell's fire gate
xmn_output_hold out hold vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds out low
xmp_output_hold output_stack hold vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 4 times the NMOS
xmp_output out gain_third output_stack vdd sg13_lv_pmos w=2u l=0.13u ; series pair, signal device next to the output

* Wire loads
Cw_load_plus load_plus vss 2f
Cw_load_minus load_minus vss 2f
Cw_mirror mirror vss 1f
Cw_sum sum vss 1f
Cw_amplified amplified vss 1f
Cw_gate_plus gate_plus vss 2f
Cw_gate_minus gate_minus vss 2f
.ends
