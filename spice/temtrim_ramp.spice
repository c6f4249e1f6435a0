* Oscillator ramp and discharge
.subckt temtrim_ramp vdd vss ramp trip osc run

* Timing capacitor, charged on the ramp node itself
* The period is tuned with xc_timing alone: w and l move together. A 100 Ohm rppd link between the
* feed and the ramp made the transient stop at the trips at the kit's default tolerances, and
* carried no function, so the feed enters on the ramp.
xc_timing ramp vss cap_cmim w=39.65u l=39.65u ; 2.36 pF, 100 ns at 10 uA with dead time and parasitics

* Stretch the trip
* The discharge runs while trip is high and for two slow gate delays after it falls. The stretch
* has no memory, because a latched one-shot made the transient stop with 'timestep too small'
* at the trips.
xmn_delay_first delayed_n trip vss vss sg13_lv_nmos w=0.15u l=0.5u ; L=0.5 sets about 0.15 ns a stage
xmp_delay_first delayed_n trip vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as xmn_delay_first
xmn_delay_second delayed delayed_n vss vss sg13_lv_nmos w=0.15u l=0.5u ; as xmn_delay_first
xmp_delay_second delayed delayed_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; as xmn_delay_first

* Fire while trip or its delayed copy is high, fire_n = nor(trip, delayed)
xmn_fire_trip fire_n trip vss vss sg13_lv_nmos w=0.5u l=0.13u ; pulls fire_n low within one gate delay of trip
xmn_fire_delayed fire_n delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds fire_n low for the stretch
xmp_fire_delayed fire_stack delayed vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; series pair, 3 times the NMOS
xmp_fire_trip fire_n trip fire_stack vdd sg13_lv_pmos w=1.5u l=0.13u ; series pair, trip device next to the output

* Discharge while firing or while run is low, discharge = nand(fire_n, run)
xmn_discharge_fire discharge fire_n discharge_stack vss sg13_lv_nmos w=2u l=0.13u ; series pair, releases the ramp in 50 ps
xmn_discharge_run discharge_stack run vss vss sg13_lv_nmos w=2u l=0.13u ; series pair
xmp_discharge_fire discharge fire_n vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives 15 fF of switch gate in 40 ps
xmp_discharge_run discharge run vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds the switch on while run is low, speed not needed
xmn_switch ramp discharge vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 2.34 pF to 4 mV in 0.8 ns (delay.csv)

* Cancel the switch's channel charge
* A half-size dummy on the ramp takes back the charge that xmn_switch releases when it turns off,
* which would otherwise start each ramp 4 mV low.
xmn_dummy_drive dummy_gate discharge vss vss sg13_lv_nmos w=0.5u l=0.13u ; inverter for the dummy gate
xmp_dummy_drive dummy_gate discharge vdd vdd sg13_lv_pmos w=1u l=0.13u ; inverter for the dummy gate
xmn_dummy ramp dummy_gate ramp vss sg13_lv_nmos w=5u l=0.13u ; half of xmn_switch, source and drain on the ramp

* Clock out, rising on each trip
xmn_clock osc fire_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives a kit buffer input
xmp_clock osc fire_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; 2:1 for equal edges

* Wire loads
Cw_delayed delayed vss 1f
Cw_fire_n fire_n vss 2f
Cw_discharge discharge vss 3f
Cw_ramp ramp vss 5f
.ends
