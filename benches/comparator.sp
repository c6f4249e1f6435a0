Temtrim comparator delay on the oscillator ramp in both chop states

Vdd vdd 0 {vdd}

* Feed the ramp through a PMOS mirror and the replica device
Iref mref 0 10u
XMref mref mref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMout mout mref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMrep ramp 0 mout vdd sg13_lv_pmos w=10u l=5u

* Sink the comparator bias into a master at the corner's calibrated code
.include benches/comparator_bias.inc

* Drive the 0.4 V reference through its source impedance
Vref ref_source 0 0.4
Rref ref_source ref 10k
Cref ref 0 1p

* Release run through a kit buffer after the bias has settled
Vrun run_source 0 pwl(0 0 50n 0 50.1n {vdd})
Xrun run run_source vdd 0 sg13g2_buf_1

* Toggle chop at each osc edge, through bridges and a kit buffer as in the channel
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model logic_high d_pullup(load=0)
Aosc [osc_clk] [dosc] to_logic
Ahigh dhigh logic_high
Atoggle dhigh dosc NULL NULL dchop dchop_n toggle
Achop [dchop] [chop_logic] from_logic
Xchop chop chop_logic vdd 0 sg13g2_buf_1

* Ramp and comparator, the clock loaded by a kit buffer
Xramp vdd 0 ramp trip osc run temtrim_ramp
Xcomparator vdd 0 ramp ref trip icomp chop vdd temtrim_comparator
Xoscout osc_clk osc vdd 0 sg13g2_buf_1

.control
set num_threads=1

* Keep the truncation tolerance that XSPICE would cut to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(ramp) v(trip) v(osc) v(chop)
.include benches/calibrate.ctl
tran 10p 320n
wrdata comparator.txt v(ramp) v(trip) v(osc) v(chop)
.endc
.end
