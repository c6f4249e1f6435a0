Temtrim oscillator period at 10 uA in each chop state

* Tighten the tolerances
* With chop high the transient stopped with 'timestep too small' as the comparator swung towards
* its trip: at typical at the default reltol, and at reltol=1e-4 in 9 of 60 model_mc decks at
* typical and in its nominal deck at 9 uA. A charge tolerance of 3e-15 C (default 1e-14) ran those
* ten and the 60 decks of a later 30-sample run at typical through, at about the cost of reltol=1e-4
* alone. 1e-16 also ran the ten but took twice as long.
.options reltol=1e-4 chgtol=3e-15

* Power each block from its own supply
Vdd vdd 0 {vdd}
Vcomp vdd_comp 0 {vdd}
Vramp vdd_ramp 0 {vdd}

* Feed the ramp through a PMOS mirror, the replica device and the master's enable switch
* Load the path with the channel's wire estimates too (3 fF, 2 fF and 15 fF on the ramp). Without the
* switch and the wires the period read 1.1 % short of the channel's, and the model counted one edge
* more than the channel in every window at typical and fast_hot.
Iref mref 0 10u
XMref mref mref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMout mout mref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMrep replica_out 0 mout vdd sg13_lv_pmos w=10u l=5u
XMswitch replica_out vdd ramp 0 sg13_lv_nmos w=4u l=0.13u
Cwmout mout 0 3f
Cwreplica replica_out 0 2f
Cwramp ramp 0 15f
* Hold the mirror's gate as the master's gate line holds the copy's in the channel: with the gate
* node bare, 2 of 90 mismatch samples of model_mc stopped with 'timestep too small' at mref
Cmref mref vdd 2p

* Sink the comparator bias into a master at the corner's calibrated code
.include benches/comparator_bias.inc

* Drive the 0.4 V reference through its source impedance
Vref ref_source 0 0.4
Rref ref_source ref 10k
Cref ref 0 1p

* Raise run through a kit buffer
Vrun run_source 0 pwl(0 0 20n 0 20.1n {vdd})
Xrun run run_source vdd 0 sg13g2_buf_1

* Hold chop from a bench source, low in the first transient and high in the second
Vchop chop 0 0
.csparam chop_high = {vdd}

* Load the clock with a kit inverter
Xramp vdd_ramp 0 ramp trip osc run temtrim_ramp
Xcomparator vdd_comp 0 ramp ref trip icomp chop vdd temtrim_comparator
Xload osc_n osc vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(osc) i(vcomp) i(vramp) @n.xmrep.nsg13_lv_pmos[ids]
.include benches/calibrate.ctl

* Chop low
tran 5n 1600n
let ichg = abs(@n.xmrep.nsg13_lv_pmos[ids])
wrdata oscillator_a.txt v(ramp) v(osc) i(vcomp) i(vramp) ichg

* Chop high
alter vchop dc = $&chop_high
tran 5n 1600n
let ichg = abs(@n.xmrep.nsg13_lv_pmos[ids])
wrdata oscillator_b.txt v(ramp) v(osc) i(vcomp) i(vramp) ichg
.endc
.end
