Temtrim comparator delay on the oscillator ramp from run rising

Vdd vdd 0 {vdd}

* Feed the ramp through a PMOS mirror and the replica device
Iref mref 0 10u
XMref mref mref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMout mout mref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMrep ramp 0 mout vdd sg13_lv_pmos w=10u l=5u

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
set wr_singlescale
set wr_vecnames
save v(vdd) v(ramp) v(trip)
tran 10p 300n
wrdata comparator.txt v(ramp) v(trip)
.endc
.end
