Temtrim channel calibrating after a supply ramp

* calibration logic through d_cosim
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/temtrim_cosim.vvp"]

.include benches/channel.inc

* Tighten the tolerances for the whole channel
* At the default tolerances the transient stops with 'timestep too small' at some trips. On a stress
* deck of the ramp and the chopped comparator (20 us, five corners, four mismatch samples each),
* reltol=1e-4 alone stopped 2 of 20 runs, and with a charge tolerance of 3e-15 C (default 1e-14)
* none stopped, at about 40 % more timepoints.
.options reltol=1e-4 chgtol=3e-15

* supply from 0 V on a 10 us ramp, reset held 2 us past the end of the ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vrst rst_source 0 pwl(0 0 12u 0 12.0001u {vdd})

.control
set num_threads=1

* Keep the truncation tolerance that XSPICE would cut to 1, which takes three times the steps.
set xtrtol=7
save i(vdd) i(vcopy) v(rst_n) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xchannel.isplit) v(xchannel.xmaster.dosc) v(xchannel.out) v(xchannel.dump) v(osc_run)
tran 5n 76u
set wr_singlescale
set wr_vecnames
* Print 15 digits: a step of under 1e-15 s at an oscillator trip printed as two equal times at
* wrdata's default precision, and the record is read as every accepted timepoint.
set numdgt=15
wrdata channel_ramp.txt i(vdd) i(vcopy) v(rst_n) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xchannel.isplit) v(xchannel.xmaster.dosc) v(xchannel.out) v(xchannel.dump) v(osc_run)
.endc
.end
