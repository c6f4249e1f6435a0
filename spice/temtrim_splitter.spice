* Temtrim octave current splitter
.subckt temtrim_splitter vdd iin out dump vgate b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n

* Set the ladder unit that every device below and the oscillator replica use
* W/L = 2 puts the input at 0.79 V at slow_cold with 10 uA. From the kit's PMOS mismatch (2.2 mV um,
* 0.33 % um) one unit of 50 um2 has 0.8 % current sigma at gm/ID 25, which keeps tap 4 (eight splits
* of about half a unit sigma each) near 1.1 % sigma, 3.3 % at 3 sigma, against 5 %.
.param unit_w=10u unit_l=5u

* Dummies
xdummy_top vdd vdd vdd vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, off
xdummy_bottom vdd vdd vdd vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, off

* Rung 11
xrung11 rung11 vgate iin vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout11 out b11_n rung11 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump11 dump b11 rung11 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries11 n10 vgate iin vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 10
xrung10 rung10 vgate n10 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout10 out b10_n rung10 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump10 dump b10 rung10 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries10 n9 vgate n10 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 9
xrung9 rung9 vgate n9 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout9 out b9_n rung9 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump9 dump b9 rung9 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries9 n8 vgate n9 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 8
xrung8 rung8 vgate n8 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout8 out b8_n rung8 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump8 dump b8 rung8 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries8 n7 vgate n8 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 7
xrung7 rung7 vgate n7 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout7 out b7_n rung7 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump7 dump b7 rung7 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries7 n6 vgate n7 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 6
xrung6 rung6 vgate n6 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout6 out b6_n rung6 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump6 dump b6 rung6 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries6 n5 vgate n6 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 5
xrung5 rung5 vgate n5 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout5 out b5_n rung5 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump5 dump b5 rung5 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries5 n4 vgate n5 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 4
xrung4 rung4 vgate n4 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout4 out b4_n rung4 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump4 dump b4 rung4 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries4 n3 vgate n4 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 3
xrung3 rung3 vgate n3 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout3 out b3_n rung3 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump3 dump b3 rung3 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries3 n2 vgate n3 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 2
xrung2 rung2 vgate n2 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout2 out b2_n rung2 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump2 dump b2 rung2 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries2 n1 vgate n2 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 1
xrung1 rung1 vgate n1 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout1 out b1_n rung1 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump1 dump b1 rung1 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xseries1 n0 vgate n1 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

* Rung 0
xrung0 rung0 vgate n0 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xout0 out b0_n rung0 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate
xdump0 dump b0 rung0 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit, on at vss like vgate

* Terminate the last node with two units, the lower one standing for an on switch
xterm_top term vgate n0 vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit
xterm_bottom dump vgate term vdd sg13_lv_pmos w={unit_w} l={unit_l} ; ladder unit

.ends temtrim_splitter
