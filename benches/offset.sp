Temtrim comparator offset on a slow ramp in both chop states

Vdd vdd 0 {vdd}

* Shunt every node with 0.1 fF and limit the step to 1 ns
* At the kit's default tolerances, a few mismatch runs stopped with 'timestep too small' at a trip in
* either chop state, where the ramp crosses the comparator's high-gain region 20 times slower than in
* the oscillator: 3 of 30 at typical with 5 ns steps, and 1 of 90 at the three corners with the 1 ns
* limit. reltol=1e-4 did not cure it (1 of 30 at typical with 5 ns steps, 2 of 90 with the limit).
* With both the shunt and the limit none of 180 runs stopped (limits of 1 and 0.5 ns), so the
* default tolerances are kept.
.options cshunt=1e-16

* Charge the ramp at 0.5 uA, a twentieth of the oscillator's slope
Iref mref 0 0.5u
XMref mref mref vdd vdd sg13_lv_pmos w=2u l=4u
XMout ramp mref vdd vdd sg13_lv_pmos w=2u l=4u

* Sink the comparator bias through an NMOS mirror
Ibias vdd nref 10u
XMnref nref nref 0 0 sg13_lv_nmos w=4u l=4u
XMnout icomp nref 0 0 sg13_lv_nmos w=4u l=4u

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

* Read both trips as trip rises: at 0.21 mV/ns each ns of the comparator's delay adds 0.21 mV, which
* is left in the figures
.control
set num_threads=1

* Keep the truncation tolerance that XSPICE would cut to 1
set xtrtol=7
save v(ramp) v(ref) v(trip) v(osc) v(chop)
tran 5n 5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(ramp) v(ref) v(trip) v(osc) v(chop)
.endc
.end
