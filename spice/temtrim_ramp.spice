* Oscillator ramp and discharge
.subckt temtrim_ramp vdd vss ichg ramp trip osc run

* charge path and timing capacitor
* The period is tuned with XC alone: w and l move together.
XRL ichg ramp vss rppd w=2u l=0.5u ; about 100 Ohm link, 1 mV at 10 uA
XC ramp vss cap_cmim w=39.65u l=39.65u ; 2.36 pF, 100 ns at 10 uA with dead time and parasitics

* one-shot latch
* fire_n = nor(trip, q), q = nor(clear, fire_n), clear = nor(late_n, trip). The clear input is
* blocked while trip is high, so the latch never re-arms during a long trip.
XNA1 fire_n trip vss vss sg13_lv_nmos w=0.5u l=0.13u ; sets the discharge within one gate delay
XNA2 fire_n q vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XNA1
XPA1 fire_a trip vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; series pair, 3 times the NMOS
XPA2 fire_n q fire_a vdd sg13_lv_pmos w=1.5u l=0.13u ; series pair
XNB1 q clear vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum NOR
XNB2 q fire_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum NOR
XPB1 q_a clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair
XPB2 q fire_n q_a vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair
XNC1 clear late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum NOR
XNC2 clear trip vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum NOR
XPC1 clear_a late_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair
XPC2 clear trip clear_a vdd sg13_lv_pmos w=0.6u l=0.13u ; series pair

* minimum pulse, three slow inverters
XND1 late1 q vss vss sg13_lv_nmos w=0.15u l=0.5u ; L=0.5 sets about 0.2 ns a stage
XPD1 late1 q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as XND1
XND2 late2 late1 vss vss sg13_lv_nmos w=0.15u l=0.5u ; as XND1
XPD2 late2 late1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as XND1
XND3 late_n late2 vss vss sg13_lv_nmos w=0.15u l=0.5u ; as XND1
XPD3 late_n late2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as XND1

* discharge, dis = nand(fire_n, run)
XNG1 dis fire_n dis_a vss sg13_lv_nmos w=2u l=0.13u ; series pair, releases the ramp in 50 ps
XNG2 dis_a run vss vss sg13_lv_nmos w=2u l=0.13u ; series pair
XPG1 dis fire_n vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives 15 fF of switch gate in 40 ps
XPG2 dis run vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds the switch on while run is low, speed not needed
XMD ramp dis vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 2.34 pF to 4 mV in 0.8 ns (delay.csv)

* channel charge cancellation
* A half-size dummy on the ramp takes back the charge that XMD releases when it turns off,
* which would otherwise start each ramp 4 mV low.
XNH dis_n dis vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter for the dummy gate
XPH dis_n dis vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter for the dummy gate
XMH ramp dis_n ramp vss sg13_lv_nmos w=5u l=0.13u ; half of XMD, source and drain on the ramp

* clock out, rising on each trip
XNO osc fire_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives a kit inverter input
XPO osc fire_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; 2:1 for equal edges

* wire loads
Cwq q vss 1f
Cwf fire_n vss 2f
Cwc clear vss 1f
Cwd dis vss 3f
Cwr ramp vss 5f
.ends
