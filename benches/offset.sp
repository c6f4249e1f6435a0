Temtrim comparator offset on a slow ramp

Vdd vdd 0 {vdd}

* Tighten the tolerance for this slow ramp
* At the default reltol, 2 of 90 mismatch runs stopped with 'timestep too small' at the trip, where
* the ramp crosses the comparator's high-gain region 20 times slower than in the oscillator.
.options reltol=1e-4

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

Xramp vdd 0 ramp trip osc run temtrim_ramp
Xcomparator vdd 0 ramp ref trip icomp 0 vdd temtrim_comparator
Xload osc_n osc vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(ramp) v(ref) v(trip)
tran 5n 2.6u

* Take the ramp at the first trip against the reference at that moment. At 0.21 mV/ns the
* comparator delay adds about 0.3 mV, which is left in the figure.
meas tran trip_s when v(trip)=0.5 rise=1
meas tran ramp_v find v(ramp) at=trip_s
meas tran ref_v find v(ref) at=trip_s
let offset = 1000*(ramp_v - ref_v)
echo "offset_mv = $&offset"
.endc
.end
