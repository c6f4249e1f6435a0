Temtrim comparator offset on a slow ramp

Vdd vdd 0 {vdd}

* Charge the ramp at 0.5 uA, a twentieth of the oscillator's slope
Iref mref 0 0.5u
XMref mref mref vdd vdd sg13_lv_pmos w=2u l=4u
XMout ichg mref vdd vdd sg13_lv_pmos w=2u l=4u
* Hold the mirror gate still; left alone, its 0.5 uA node stopped the transient at a trip.
Cmref mref vdd 1p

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

Xramp vdd 0 ichg ramp trip osc run temtrim_ramp

* Swap the chopper state between the two trips, through a kit buffer
* One transient holds both states, because a second transient in the same run stopped with
* 'timestep too small' at its trip whichever state it held.
Vchop chop_source 0 pwl(0 0 2.8u 0 2.8001u {vdd})
Xchop chop chop_source vdd 0 sg13g2_buf_1

Xcomparator vdd 0 ramp ref trip icomp chop temtrim_comparator
Xload osc_n osc vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(ramp) v(ref) v(trip) v(vdd)
tran 5n 5.6u

* Take the ramp at each trip against the reference at that moment
* The first trip comes in the plain state. The swap itself trips the comparator once, because the
* output polarity changes before the first stage has followed, so the swapped threshold is taken
* at the next trip, from a ramp discharged by that pulse. At 0.21 mV/ns the comparator delay adds
* about 0.3 mV to both, which is left in the figures.
let half_supply = v(vdd)[0] / 2
meas tran plain_s when v(trip)=half_supply rise=1
meas tran swapped_s when v(trip)=half_supply rise=1 td=3u
meas tran plain_ramp find v(ramp) at=plain_s
meas tran plain_ref find v(ref) at=plain_s
meas tran swapped_ramp find v(ramp) at=swapped_s
meas tran swapped_ref find v(ref) at=swapped_s
let plain = 1000 * (plain_ramp - plain_ref)
let swapped = 1000 * (swapped_ramp - swapped_ref)

* The calibration sees the mean of the two thresholds, because the states alternate each period.
let offset = (plain + swapped) / 2
echo "plain_mv = $&plain"
echo "swapped_mv = $&swapped"
echo "offset_mv = $&offset"
.endc
.end
