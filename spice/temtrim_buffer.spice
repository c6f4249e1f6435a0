* Temtrim dual active-mirror bias buffer
.subckt temtrim_buffer vdd vss nforce nsense pforce psense dforce dsense vbn vbp ibias_n ibias_p nout pout dout dgate

* Each loop closes its fast path through a capacitor from the force node into the diode on the
* reference side of a symmetric amplifier, whose mirrors return a multiple of that current to the
* bias line. The mirrors' outputs are degenerated, so that the multiple falls as the code rises
* (n loop: 7.0 at 1/16, 5.2 at full scale, typical) while the force device's gm grows 5.4 to 5.7
* times. This keeps the full-scale crossover below the poles of the force node and the mirrors
* without slowing the low codes.
* The amplifiers drive nout, pout and dout, which the parent joins to vbn, vbp and dgate. The pm
* testbenches break each loop there, where every path of the loop passes.

* References
xbias_n ibias_n ibias_n vss vss sg13_lv_nmos w=6u l=2u ; 5 uA at W/L 3, bias for the limiters and comparators
xbias_p ibias_p ibias_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ; 5 uA puts pforce near vdd - 0.37 V, 10 um fingers

* Force level
* A diode of the force device's length at a fixed 2 uA sets nref: 0.28 V at fast_hot, 0.33 V at
* typical and 0.38 V at slow_cold. Its threshold follows xnforce's over corners, so that at
* fast_hot a user copy at 0.3 V reads 0.6 % above the splitter's input current on average (30
* samples, bias gain deck), while at slow_cold, where the ladder's last devices have the least
* headroom, the level stays at 0.38 V. A higher level at fast_hot costs tap 4 there (taps bench).
xfl_src nref ibias_p vdd vdd sg13_lv_pmos w=8u l=1u ; 1 uA, 1/5 of xbias_p
xfl_diode nref nref vss vss sg13_lv_nmos w=4.8u l=8u ; 2 uA with xcas_top's 1 uA; L of the force device, so its threshold follows xnforce's over corners
xnref_cap nref vss cap_cmim w=36u l=36u ; 2 pF, holds nref against the amplifiers' gate coupling

* Floor bias
* Keep a 0.05 nA floor in each scaled tail so that the all-off state is no operating point.
xfloor_src floor_n ibias_p vdd vdd sg13_lv_pmos w=0.4u l=2u ; 1/200 of xbias_p, 25 nA
xfloor_ndiode floor_n floor_n vss vss sg13_lv_nmos w=20u l=1u ng=2 ; weak inversion at 25 nA
xfloor_namp tailref_n floor_n vss vss sg13_lv_nmos w=0.15u l=4u ; 1/530 of the diode
xfloor_damp tailref_d floor_n vss vss sg13_lv_nmos w=0.15u l=4u ; 1/530 of the diode
xfloor_pamp ptail floor_n vss vss sg13_lv_nmos w=0.15u l=1u ; 1/130 of the diode

* n mirror
xnforce nforce vbn vss vss sg13_lv_nmos w=6u l=8u ; W/L 0.75 keeps 2.4 nA above 0 V gate at typical, gm near 60 uS at 10 uA
xnff nforce nd2 cap_cmim w=45u l=45u ; 3 pF, sets the loop's zero with the tail's gm

* n amplifier tail
xntailcopy ntailcopy vbn vss vss sg13_lv_nmos w=12u l=8u ng=2 ; two copies of xnforce, tail twice the output current
xntaillim tailref_n ibias_n ntailcopy vss sg13_lv_nmos w=3.6u l=4u ; caps the tail near 1.6 uA; 0.8 uA at 1/16
xntailref tailref_n tailref_n vdd vdd sg13_lv_pmos w=2u l=2u ; tail reference diode
xntail ntail tailref_n vdd vdd sg13_lv_pmos w=2u l=2u ; 1:1 with xntailref

* n amplifier input and diode bias
xnin_a nd1 nsense ntail vdd sg13_lv_pmos w=5u l=1u ; weak inversion at every code, half the gate load of 10 um on the force node
xnin_b nd2 nref ntail vdd sg13_lv_pmos w=5u l=1u ; matches xnin_a
xndcopy ndcopy vbn vss vss sg13_lv_nmos w=1.5u l=8u ; I/4
xndlim ndref ibias_n ndcopy vss sg13_lv_nmos w=4u l=4u ; caps ndref near 0.8 uA
xndref ndref ndref vdd vdd sg13_lv_pmos w=2u l=2u ; diode bias reference
xnd1bias ng1 ndref vdd vdd sg13_lv_pmos w=4u l=2u ; twice ndref, 1.6 uA at full scale for a low diode impedance against the force node's 0.3 pF
xnd2bias ng2 ndref vdd vdd sg13_lv_pmos w=4u l=2u ; matches xnd1bias

* n cascode gates
* The diode bias passes a diode-connected device on its way into each amplifier diode, which puts
* the gate of that side's output cascode one cascode VGS above the diode. Both output devices then
* work at their diode's drain voltage at every code and corner. A fixed 25 nA keeps the gates up
* while vbn is low, without which the loop took about 10 us to start from code 0. More holds vbn
* above 10 mV at the codes that the force device's leakage makes unreachable.
xng1_keep ng1 ibias_p vdd vdd sg13_lv_pmos w=0.4u l=2u ; 25 nA, 1/200 of xbias_p
xng2_keep ng2 ibias_p vdd vdd sg13_lv_pmos w=0.4u l=2u ; matches xng1_keep
xnlev1 ng1 ng1 nd1 vss sg13_lv_nmos w=1.2u l=1u ; 1/5 of the cascode at 1/5 of its current
xnlev2 ng2 ng2 nd2 vss sg13_lv_nmos w=1.2u l=1u ; matches xnlev1

* n amplifier mirrors
xnd1 nd1 nd1 vss vss sg13_lv_nmos w=2u l=1u ; sink-side diode
xnd2 nd2 nd2 vss vss sg13_lv_nmos w=2u l=1u ; takes the capacitor current, L 1 um keeps this node fast at full scale
xnsink nsink nd1 nsdeg vss sg13_lv_nmos w=2u l=1u m=10 ; 10 units of xnd1
xncross ncross nd2 ncdeg vss sg13_lv_nmos w=2u l=1u m=10 ; 10 units of xnd2
xnsdeg nsdeg vss vss rppd w=0.5u l=4.4u ; 2.2 kOhm, about 9 mV at 1/16 and 27 mV at full scale
xncdeg ncdeg vss vss rppd w=0.5u l=4.4u ; matches xnsdeg
xnsink_cas nout ng1 nsink vss sg13_lv_nmos w=6u l=1u ; holds xnsink's drain at nd1
xncross_cas nd3 ng2 ncross vss sg13_lv_nmos w=6u l=1u ; holds xncross's drain at nd2

* n source mirror
* Both mirror devices sit under cascodes with one gate, so their drains match at every supply.
xnd3 nd3x nd3 vdd vdd sg13_lv_pmos w=8u l=1u ; output source reference, 8 um for headroom at 12 uA and 1.08 V
xnd3_cas nd3 ncasp nd3x vdd sg13_lv_pmos w=8u l=0.5u ; matches xnsrc_cas
xnsrc nsrc nd3 vdd vdd sg13_lv_pmos w=8u l=1u ; 1:1 with xnd3
xnsrc_cas nout ncasp nsrc vdd sg13_lv_pmos w=8u l=0.5u ; holds xnsrc's drain at xnd3's
xncasp ncasp ncasp vdd vdd sg13_lv_pmos w=0.3u l=4u ; strong inversion, about 0.2 V more than the cascodes' VSG
xncasp_src ncasp ibias_n vss vss sg13_lv_nmos w=0.6u l=2u ; 0.4 uA

* n slew boost
* The comparator adds tail current only when nsense is more than about 30 mV from nref, so the
* small-signal loop keeps its scaled tail. Its outputs are PMOS gates because the kit's NMOS
* conducts up to 25 nA per square at 0 V gate when hot, which would swamp the low codes.
xnsc_tail nsc_tail ibias_n vss vss sg13_lv_nmos w=3.6u l=15u ; about 400 nA from xbias_n
xnsc_refn nsc_refp ibias_n vss vss sg13_lv_nmos w=2.52u l=15u ; 0.7 of the comparator tail
xnsc_refp nsc_refp nsc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; dead-zone reference diode
xnsc_a nsc_a nsense nsc_tail vss sg13_lv_nmos w=4u l=1u ; weak inversion, half the gate load of 8 um on the force node
xnsc_b nsc_b nref nsc_tail vss sg13_lv_nmos w=4u l=1u ; matches xnsc_a
xnsc_srca nsc_a nsc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; 0.7 of the tail against each side
xnsc_srcb nsc_b nsc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; matches xnsc_srca
xnsc_da nsc_a nsc_a vdd vdd sg13_lv_pmos w=0.15u l=2u ; takes the excess only
xnsc_db nsc_b nsc_b vdd vdd sg13_lv_pmos w=0.15u l=2u ; matches xnsc_da
xnboost_lim nboost_lim ibias_p vdd vdd sg13_lv_pmos w=5u l=1u ; boost limit 0.6 uA
xnboost_a ntail nsc_a nboost_lim vdd sg13_lv_pmos w=2u l=1u ; 27 times xnsc_da, little off-state leakage
xnboost_b ntail nsc_b nboost_lim vdd sg13_lv_pmos w=2u l=1u ; matches xnboost_a

* Cascode bias
xcas_src vcas ibias_p vdd vdd sg13_lv_pmos w=8u l=1u ; 1 uA, 1/5 of xbias_p
xcas_top vcas vcas nref vss sg13_lv_nmos w=0.6u l=2u ; density of xpcas at full scale, so pcas sits at the force level

* p mirror input
xpcopy pcas vbn vss vss sg13_lv_nmos w=6u l=8u ; matches xnforce
xpcas pforce vcas pcas vss sg13_lv_nmos w=6u l=2u ; holds the copy's drain at the force level at full scale

* p mirror
xpforce pforce vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4 ; gm/ID 10 at 10 uA, 144 um2 for 1 % at 3 sigma
xpff pforce pd2 cap_cmim w=52u l=52u ; 4 pF, sets the loop's zero with the tail's gm

* p amplifier tail
xptaillim ptail ibias_n ptailcopy vss sg13_lv_nmos w=7.2u l=4u ; caps the tail at 3 uA
xptail ptailcopy vbn vss vss sg13_lv_nmos w=6u l=8u ; copy of xnforce, tail equal to the output current

* p amplifier
* The diode bias stays small, so that pd2 follows pforce out of range after a falling code step
* instead of charging xpff. The tail alone keeps the diodes fast at full scale.
xpin_a pd1 psense ptail vss sg13_lv_nmos w=2.5u l=1u ; weak inversion at every code, small gate load on the force node
xpin_b pd2 ibias_p ptail vss sg13_lv_nmos w=2.5u l=1u ; matches xpin_a
xpd1bias pd1copy vbn vss vss sg13_lv_nmos w=3u l=8u ; I/2
xpd1lim pd1 ibias_n pd1copy vss sg13_lv_nmos w=0.5u l=4u ; caps the diode bias at 0.2 uA
xpd2bias pd2copy vbn vss vss sg13_lv_nmos w=3u l=8u ; matches xpd1bias
xpd2lim pd2 ibias_n pd2copy vss sg13_lv_nmos w=0.5u l=4u ; matches xpd1lim
xpd1 pd1 pd1 vdd vdd sg13_lv_pmos w=4u l=0.5u ; amplifier diode, short for a fast node
xpd2 pd2 pd2 vdd vdd sg13_lv_pmos w=4u l=0.5u ; matches xpd1, takes the capacitor current
xpsrc pout pd1 psdeg vdd sg13_lv_pmos w=4u l=0.5u m=5 ; 5 units of xpd1
xpcross pcross pd2 pcdeg vdd sg13_lv_pmos w=4u l=0.5u m=5 ; 5 units of xpd2
xpsdeg psdeg vdd vss rppd w=0.5u l=9.6u ; 4.8 kOhm, ratio 4.0 at 1/16 and 3.2 at full scale (typical)
xpcdeg pcdeg vdd vss rppd w=0.5u l=9.6u ; matches xpsdeg
xpcross_cas pd3 ibias_n pcross vdd sg13_lv_pmos w=8u l=0.5u ; holds xpcross's drain near xpd2's
xpd3 pd3 pd3 vss vss sg13_lv_nmos w=4u l=1u ; output sink reference, L 1 um for a fast node
xpsink psink pd3 vss vss sg13_lv_nmos w=4u l=1u ; 1:1 with xpd3
xpsink_cas pout ibias_n psink vss sg13_lv_nmos w=8u l=0.5u ; holds xpsink's drain near xpd3's

* p slew boost
* Pulls vbp up by at most 0.125 uA while psense is more than about 30 mV above ibias_p, after a
* falling code step. A larger boost drives vbp past its final level while the n loop recovers.
xpsc_tail psc_tail ibias_n vss vss sg13_lv_nmos w=3.6u l=15u ; about 400 nA from xbias_n
xpsc_refn psc_refp ibias_n vss vss sg13_lv_nmos w=2.52u l=15u ; 0.7 of the comparator tail
xpsc_refp psc_refp psc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; dead-zone reference diode
xpsc_a psc_a psense psc_tail vss sg13_lv_nmos w=2u l=1u ; weak inversion, small gate load on the force node
xpsc_b vdd ibias_p psc_tail vss sg13_lv_nmos w=2u l=1u ; matches xpsc_a
xpsc_srca psc_a psc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; 0.7 of the tail
xpsc_da psc_a psc_a vdd vdd sg13_lv_pmos w=0.15u l=2u ; takes the excess only
xpboost_lim pboost_lim ibias_p vdd vdd sg13_lv_pmos w=1u l=1u ; boost limit 0.125 uA, 1/40 of xbias_p
xpboost pout psc_a pboost_lim vdd sg13_lv_pmos w=2u l=1u ; 27 times xpsc_da, little off-state leakage

* Dump sink
xdkeep dforce ibias_p vdd vdd sg13_lv_pmos w=0.4u l=1u ; 50 nA keeps xdforce above its 0 V leakage at full scale
xdforce dforce dgate vss vss sg13_lv_nmos w=4u l=8u ; W/L 0.5, 50 nA above 0 V gate at fast_hot
xdff dforce dffr cap_cmim w=35u l=35u ; 1.8 pF, crossover G_amp/C_ff
xdffr dffr dgate vss rppd w=0.5u l=20u ; 10 k, zero near the crossover at code 0
xdin_a dload dsense dtail vdd sg13_lv_pmos w=10u l=1u ; weak inversion at every code
xdin_b dout nref dtail vdd sg13_lv_pmos w=10u l=1u ; same force level as the n mirror
xdload_a dload dload vss vss sg13_lv_nmos w=0.5u l=8u ; 1/8 of xdforce
xdload_b dout dload vss vss sg13_lv_nmos w=0.5u l=8u ; matches xdload_a
xdtail dtail tailref_d vdd vdd sg13_lv_pmos w=8u l=2u ; 4:1 with xdtailref
xdtailref tailref_d tailref_d vdd vdd sg13_lv_pmos w=2u l=2u ; tail reference diode
xdtaillim tailref_d ibias_n dtailcopy vss sg13_lv_nmos w=1u l=2u ; caps the tail reference
xdtailcopy dtailcopy dgate vss vss sg13_lv_nmos w=0.25u l=8u ; 1/16 of xdforce, tail I/4

* Wire loads
Cwnref nref vss 5f
Cwnd1 nd1 vss 2f
Cwnd2 nd2 vss 2f
Cwnd3 nd3 vss 2f
Cwncross ncross vss 2f
Cwnsink nsink vss 2f
Cwng1 ng1 vss 2f
Cwng2 ng2 vss 2f
Cwncasp ncasp vss 2f
Cwndref ndref vss 2f
Cwntail ntail vss 3f
Cwtailref_n tailref_n vss 2f
Cwnsc_a nsc_a vss 2f
Cwnsc_b nsc_b vss 2f
Cwnboost nboost_lim vss 3f
Cwpcas pcas vss 3f
Cwvcas vcas vss 2f
Cwpd1 pd1 vss 2f
Cwpd2 pd2 vss 2f
Cwpd3 pd3 vss 2f
Cwptail ptail vss 3f
Cwpsc_a psc_a vss 2f
Cwpboost pboost_lim vss 3f
Cwdgate dgate vss 2f
Cwdout dout vss 1f
Cwdload dload vss 2f
Cwdtail dtail vss 3f
Cwtailref_d tailref_d vss 2f

.ends temtrim_buffer
