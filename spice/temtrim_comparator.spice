* Ramp comparator
.subckt temtrim_comparator vdd vss inp inn out icomp

* bias
XMB icomp icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 10 uA diode at gm/ID 15 (mos.csv L=0.5), copies keep 0.16 V at slow_cold
XMT tail icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 1:1 copy of the diode, 10 uA tail

* input pair
XMP1 d1 inp tail vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; gm/ID 20 at 5 uA; 4 um2 gives 1 mV sigma, larger adds kickback on inn
XMP2 d2 inn tail vdd sg13_lv_pmos w=16u l=0.25u ng=4 ; matched to XMP1

* diode loads with weak cross-coupling
XMN1 d1 d1 vss vss sg13_lv_nmos w=1u l=0.25u ; gm/ID 15 at 4.3 uA, short L for a 0.25 ns pole; sets most of the 9 mV offset sigma
XMN2 d2 d2 vss vss sg13_lv_nmos w=1u l=0.25u ; matched to XMN1
XMN5 d1 d2 vss vss sg13_lv_nmos w=0.15u l=0.25u ; 0.15 of the diode, gain 1/(1-0.15) without latching
XMN6 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.25u ; matched to XMN5

* mirrors to the summing node
XMN3 m3 d1 vss vss sg13_lv_nmos w=0.8u l=0.25u ; 0.8 of the diode current, sized for the 40 uA budget
XMN4 o2 d2 vss vss sg13_lv_nmos w=0.8u l=0.25u ; matched to XMN3
XMP3 m3 m3 vdd vdd sg13_lv_pmos w=1u l=0.25u ; gm/ID 12 at 3.5 uA, small for a fast mirror pole
XMP4 o2 m3 vdd vdd sg13_lv_pmos w=1u l=0.25u ; matched to XMP3

* transimpedance stage
XMI1 y o2 vss vss sg13_lv_nmos w=0.15u l=0.25u ; minimum width, L=0.25 limits the crowbar current near threshold
XMI2 y o2 vdd vdd sg13_lv_pmos w=1.8u l=0.25u ; 12 times XMI1 puts the threshold near m3 at typical
XMRN o2 vdd y vss sg13_lv_nmos w=0.15u l=10u ; long transmission gate, about 100 kOhm of feedback
XMRP o2 vss y vdd sg13_lv_pmos w=0.15u l=10u ; pair of XMRN
XMDA y y o2 o2 sg13_lv_pmos w=0.15u l=0.13u ; minimum clamp, keeps the stage out of saturation far from the trip
XMDB o2 o2 y y sg13_lv_pmos w=0.15u l=0.13u ; reverse clamp

* gain inverters
XMJ1 y2 y vss vss sg13_lv_nmos w=0.15u l=0.13u ; same 1:12 ratio as XMI1, threshold near y at balance
XMJ2 y2 y vdd vdd sg13_lv_pmos w=1.8u l=0.13u ; short L for speed
XMJ3 y3 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
XMJ4 y3 y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
XMJ5 y4 y3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum inverter
XMJ6 y4 y3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges

* release hysteresis
* A trip switches about 3 uA out of o2, so the output holds until the ramp is well below the
* reference. It is off while the ramp rises and leaves the trip point alone.
XMH1 o2 y3 hold vss sg13_lv_nmos w=0.15u l=0.13u ; minimum switch, small gate coupling into o2
XMH2 hold vdd vss vss sg13_lv_nmos w=0.15u l=4u ; long device limits the current to about 3 uA

* bias detect
XMX en icomp vdd vdd sg13_lv_pmos w=1.5u l=0.5u ; 1.5 uA copy of the bias
XMY1 en vdd leak vss sg13_lv_nmos w=0.15u l=10u ; weak pull-down, under 1 uA with XMY2
XMY2 leak vdd vss vss sg13_lv_nmos w=0.15u l=10u ; second half of the stack
XMK1 en_n en vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum inverter
XMK2 en_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum inverter

* output, low whenever the bias is cut
XMO1 out y4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the ramp cell's latch input
XMO2 out en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds out low without bias
XMO3 out_p y4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 4 times the NMOS
XMO4 out en_n out_p vdd sg13_lv_pmos w=2u l=0.13u ; series pair

* wire loads
Cwd1 d1 vss 2f
Cwd2 d2 vss 2f
Cwm3 m3 vss 1f
Cwo2 o2 vss 1f
Cwy y vss 1f
.ends
