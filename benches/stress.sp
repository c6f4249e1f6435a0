Temtrim oscillator stress run with chopping and power-down

* Power the comparator and the ramp from their own supplies
Vdd vdd 0 {vdd}
Vcomp vdd_comp 0 {vdd}
Vramp vdd_ramp 0 {vdd}

* Run at the channel decks' tolerances
* The bench shows in minutes whether the ramp and comparator still take the channel's tolerance
* without stopping at a trip.
.options reltol=1e-4 chgtol=3e-15

* Hold the master at the reset code 100000
Xtrim0 trim0 0 vdd 0 sg13g2_buf_1
Xtrim1 trim1 0 vdd 0 sg13g2_buf_1
Xtrim2 trim2 0 vdd 0 sg13g2_buf_1
Xtrim3 trim3 0 vdd 0 sg13g2_buf_1
Xtrim4 trim4 0 vdd 0 sg13g2_buf_1
Xtrim5 trim5 vdd vdd 0 sg13g2_buf_1

* Raise run at 0.5 us, lower it at 17.5 us and disable the oscillator at 18 us, 2 us before the end
Vrun run_source 0 pwl(0 0 0.5u 0 0.5001u {vdd} 17.5u {vdd} 17.5001u 0)
Ven enable_source 0 pwl(0 {vdd} 18u {vdd} 18.0001u 0)
Xrun run run_source vdd 0 sg13g2_buf_1
Xen osc_en enable_source vdd 0 sg13g2_buf_1

* Feed the ramp and the comparator from the master as in the channel
Xmaster vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 osc_en isplit ramp ibias_n ibias_p icomp 0 temtrim_master
Xsplit_unit split_out 0 isplit vdd sg13_lv_pmos w=10u l=5u
Xsplit_load split_out split_out 0 0 sg13_lv_nmos w=8u l=2u
Xbias_n_load ibias_n ibias_n 0 0 sg13_lv_nmos w=6u l=2u
Xbias_p_load ibias_p ibias_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* Drive the 0.4 V reference through its source impedance
Vref ref_source 0 0.4
Rref ref_source ref 10k
Cref ref 0 1p

* Toggle chop at every 8th osc rise, through four toggle flip-flops and the channel's bridges
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model divider d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
Aosc [osc_clk] [dosc] to_logic
Ahigh dhigh logic_high
.model logic_high d_pullup(load=0)
Adivide1 dhigh dosc NULL NULL dq1 dq1_n divider
Adivide2 dhigh dq1 NULL NULL dq2 dq2_n divider
Adivide3 dhigh dq2 NULL NULL dq3 dq3_n divider
Adivide4 dhigh dq3 NULL NULL dq4 dq4_n divider
Achop [dq4] [chop_logic] from_logic
Xchop chop chop_logic vdd 0 sg13g2_buf_1

* Ramp and comparator, the clock loaded by a kit buffer
Xramp vdd_ramp 0 ramp trip osc run temtrim_ramp
Xcomparator vdd_comp 0 ramp ref trip icomp chop osc_en temtrim_comparator
Xoscout osc_clk osc vdd 0 sg13g2_buf_1

.control
set num_threads=1

* Keep the truncation tolerance that XSPICE would cut to 1
set xtrtol=7
save v(osc) v(chop) v(run) v(osc_en) i(vcomp) i(vramp)
tran 5n 20u
set wr_singlescale
set wr_vecnames
* Print 15 digits: a step of under 1e-15 s at an oscillator trip printed as two equal times at
* wrdata's default precision, and the record is read as every accepted timepoint.
set numdgt=15
wrdata stress.txt v(osc) v(chop) v(run) v(osc_en) i(vcomp) i(vramp)
.endc
.end
