* Temtrim dual active-mirror bias buffer
.subckt temtrim_buffer vdd vss nforce nsense pforce psense dforce dsense vbn vbp ibias_n ibias_p

* Every amplifier tail follows the output current, so each loop keeps its shape from 2.4 nA to 10 uA.
* A capacitor from each force node to its gate makes the mirror a diode at high frequency, and the
* loop crosses over at G_amp/C_ff with the second pole at gm/C_load. The ratio of the two stays fixed
* over the codes because G_amp, gm and the tail all scale with the current.

* References
xbias_n ibias_n ibias_n vss vss sg13_lv_nmos w=6u l=2u ; 5 uA at W/L 3 puts nforce near 0.3 V
xbias_p ibias_p ibias_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ; 5 uA puts pforce near vdd - 0.37 V, 10 um fingers

* Floor bias
* Keep a 0.05 nA floor in each scaled tail so that the all-off state is no operating point.
xfloor_src floor_n ibias_p vdd vdd sg13_lv_pmos w=0.4u l=2u ; 1/200 of xbias_p, 25 nA
xfloor_ndiode floor_n floor_n vss vss sg13_lv_nmos w=20u l=1u ng=2 ; weak inversion at 25 nA
xfloor_namp tailref_n floor_n vss vss sg13_lv_nmos w=0.15u l=4u ; 1/530 of the diode
xfloor_damp tailref_d floor_n vss vss sg13_lv_nmos w=0.15u l=4u ; 1/530 of the diode
xfloor_pamp ptail floor_n vss vss sg13_lv_nmos w=0.15u l=1u ; 1/130 of the diode

* n mirror
xnforce nforce vbn vss vss sg13_lv_nmos w=6u l=8u ; W/L 0.75 keeps 2.4 nA above 0 V gate at fast_hot, gm near 60 uS at 10 uA
xnff nforce nffr cap_cmim w=32u l=32u ; 1.5 pF, crossover G_amp/C_ff
xnffr nffr vbn vss rppd w=0.5u l=240u ; 122 k, left-half-plane zero near the crossover at full scale
xnin_a nload nsense ntail vdd sg13_lv_pmos w=10u l=1u ; weak inversion at every code
xnin_b vbn ibias_n ntail vdd sg13_lv_pmos w=10u l=1u ; matches xnin_a
xnload_a nload nload vss vss sg13_lv_nmos w=2u l=8u ; 1/3 of xnforce in W/L, carries the boosted tail with the input pair saturated
xnload_b vbn nload vss vss sg13_lv_nmos w=2u l=8u ; matches xnload_a
xntail ntail tailref_n vdd vdd sg13_lv_pmos w=2u l=2u ; 1:1 with xntailref
xntailref tailref_n tailref_n vdd vdd sg13_lv_pmos w=2u l=2u ; tail reference diode
xntaillim tailref_n ibias_n ntailcopy vss sg13_lv_nmos w=1u l=4u ; caps the scaled tail
xntailcopy ntailcopy vbn vss vss sg13_lv_nmos w=0.15u l=8u ; 1/40 of xnforce, tail I/40

* n slew boost
* The comparator adds tail current only when nsense is more than about 30 mV from ibias_n, so the
* small-signal loop keeps its scaled tail. Its outputs are PMOS gates because the kit's NMOS
* conducts up to 25 nA per square at 0 V gate when hot, which would swamp the low codes.
xnsc_tail nsc_tail ibias_n vss vss sg13_lv_nmos w=3.6u l=15u ; about 400 nA from xbias_n
xnsc_refn nsc_refp ibias_n vss vss sg13_lv_nmos w=2.52u l=15u ; 0.7 of the comparator tail
xnsc_refp nsc_refp nsc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; dead-zone reference diode
xnsc_a nsc_a nsense nsc_tail vss sg13_lv_nmos w=8u l=1u ; weak inversion, low VGS under the 0.3 V input
xnsc_b nsc_b ibias_n nsc_tail vss sg13_lv_nmos w=8u l=1u ; matches xnsc_a
xnsc_srca nsc_a nsc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; 0.7 of the tail against each side
xnsc_srcb nsc_b nsc_refp vdd vdd sg13_lv_pmos w=0.5u l=1u ; matches xnsc_srca
xnsc_da nsc_a nsc_a vdd vdd sg13_lv_pmos w=0.15u l=2u ; takes the excess only
xnsc_db nsc_b nsc_b vdd vdd sg13_lv_pmos w=0.15u l=2u ; matches xnsc_da
xnboost_lim nboost_lim ibias_p vdd vdd sg13_lv_pmos w=24u l=1u ng=4 ; boost limit 3 uA, 6 um fingers
xnboost_a ntail nsc_a nboost_lim vdd sg13_lv_pmos w=24u l=1u ng=4 ; 320 times xnsc_da
xnboost_b ntail nsc_b nboost_lim vdd sg13_lv_pmos w=24u l=1u ng=4 ; matches xnboost_a

* Cascode bias
xcas_src vcas ibias_p vdd vdd sg13_lv_pmos w=8u l=1u ; 1 uA, 1/5 of xbias_p
xcas_top vcas vcas vcas_mid vss sg13_lv_nmos w=0.6u l=2u ; 1/10 of xpcas in W/L at 1/10 of full scale
xcas_bottom vcas_mid vcas_mid vss vss sg13_lv_nmos w=1.2u l=2u ; density of xbias_n, so pcas sits near nforce

* p mirror input
xpcopy pcas vbn vss vss sg13_lv_nmos w=6u l=8u ; matches xnforce
xpcas pforce vcas pcas vss sg13_lv_nmos w=6u l=2u ; holds the copy's drain near nforce at full scale

* p mirror
xpforce pforce vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4 ; gm/ID 10 at 10 uA, 144 um2 for 1 % at 3 sigma
xpff vbp pffr cap_cmim w=32u l=32u ; 1.5 pF, crossover G_amp/C_ff
xpffr pffr pforce vss rppd w=0.5u l=120u ; 61 k, zero near the crossover at full scale
xpin_a pload psense ptail vss sg13_lv_nmos w=10u l=1u ; weak inversion at every code
xpin_b vbp ibias_p ptail vss sg13_lv_nmos w=10u l=1u ; matches xpin_a
xpload_a pload pload vdd vdd sg13_lv_pmos w=3u l=4u ; 1/12 of xpforce, so pload sits at vbp
xpload_b vbp pload vdd vdd sg13_lv_pmos w=3u l=4u ; matches xpload_a
xptail ptail vbn vss vss sg13_lv_nmos w=0.6u l=8u ; 1/10 of xpcopy, tail I/10 from the n side

* Dump sink
xdkeep dforce ibias_p vdd vdd sg13_lv_pmos w=0.4u l=1u ; 50 nA keeps xdforce above its 0 V leakage at full scale
xdforce dforce vgd vss vss sg13_lv_nmos w=4u l=8u ; W/L 0.5, 50 nA above 0 V gate at fast_hot
xdff dforce dffr cap_cmim w=35u l=35u ; 1.8 pF, crossover G_amp/C_ff
xdffr dffr vgd vss rppd w=0.5u l=20u ; 10 k, zero near the crossover at code 0
xdin_a dload dsense dtail vdd sg13_lv_pmos w=10u l=1u ; weak inversion at every code
xdin_b vgd ibias_n dtail vdd sg13_lv_pmos w=10u l=1u ; tracks the n mirror reference
xdload_a dload dload vss vss sg13_lv_nmos w=0.5u l=8u ; 1/8 of xdforce
xdload_b vgd dload vss vss sg13_lv_nmos w=0.5u l=8u ; matches xdload_a
xdtail dtail tailref_d vdd vdd sg13_lv_pmos w=8u l=2u ; 4:1 with xdtailref
xdtailref tailref_d tailref_d vdd vdd sg13_lv_pmos w=2u l=2u ; tail reference diode
xdtaillim tailref_d ibias_n dtailcopy vss sg13_lv_nmos w=1u l=2u ; caps the tail reference
xdtailcopy dtailcopy vgd vss vss sg13_lv_nmos w=0.25u l=8u ; 1/16 of xdforce, tail I/4

* Wire loads
Cwnload nload vss 2f
Cwntail ntail vss 3f
Cwtailref_n tailref_n vss 2f
Cwnsc_a nsc_a vss 2f
Cwnsc_b nsc_b vss 2f
Cwnboost nboost_lim vss 3f
Cwpcas pcas vss 3f
Cwvcas vcas vss 2f
Cwpload pload vss 2f
Cwptail ptail vss 3f
Cwvgd vgd vss 3f
Cwdload dload vss 2f
Cwdtail dtail vss 3f
Cwtailref_d tailref_d vss 2f

.ends temtrim_buffer
