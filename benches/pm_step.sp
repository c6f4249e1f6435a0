Buffer loops closed, 1 % current steps into the force nodes at full scale

.include benches/master_fixture.inc
.include benches/code_drivers.inc

* Splitter and buffer with every loop closed, as in the channel
Xsplitter vdd iin out dump 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Xbuffer vdd 0 out out pforce pforce dump dump vbn vbp ibias_n ibias_p vbn vbp dgate dgate temtrim_buffer
Cload_n vbn 0 10p
Cload_p vbp 0 10p

* User copies, drains held at 0.3 V and at vdd - 0.4 V
Xcopy_n copy_n vbn 0 0 sg13_lv_nmos w=6u l=8u
Vcopy_n copy_n 0 0.3
Xcopy_p copy_p vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4
Vcopy_p copy_p 0 {vdd - 0.4}

* 100 nA into each force node with 5 ns edges, n at 0.5 us and p at 3 us
Istep_n 0 out pulse(0 100n 0.5u 5n 5n 10u 20u)
Istep_p 0 pforce pulse(0 100n 3u 5n 5n 10u 20u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) i(vcopy_n) i(vcopy_p)
.include benches/calibrate.ctl

* full scale
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  alter vcode$bit dc = $supply
end
tran 1n 5.5u
let copy_n = -i(vcopy_n)
let copy_p = i(vcopy_p)
wrdata pm_step.txt copy_n copy_p
.endc
.end
