Bias settling after code steps from 1/16 to full scale and back

.include benches/master_fixture.inc

* Step every bit but bit 8 up at 1 us and back at 7 us with 100 ps edges, through kit buffers and inverters
Vstep step 0 pwl(0 0 1u 0 1.0001u {vdd} 7u {vdd} 7.0001u 0)
Xstep_buffer code_step step vdd 0 sg13g2_buf_1
Xhold_buffer code8 high vdd 0 sg13g2_buf_1
Xdrive_n0 b0_n code_step vdd 0 sg13g2_inv_1
Xdrive_p0 b0 b0_n vdd 0 sg13g2_inv_1
Xdrive_n1 b1_n code_step vdd 0 sg13g2_inv_1
Xdrive_p1 b1 b1_n vdd 0 sg13g2_inv_1
Xdrive_n2 b2_n code_step vdd 0 sg13g2_inv_1
Xdrive_p2 b2 b2_n vdd 0 sg13g2_inv_1
Xdrive_n3 b3_n code_step vdd 0 sg13g2_inv_1
Xdrive_p3 b3 b3_n vdd 0 sg13g2_inv_1
Xdrive_n4 b4_n code_step vdd 0 sg13g2_inv_1
Xdrive_p4 b4 b4_n vdd 0 sg13g2_inv_1
Xdrive_n5 b5_n code_step vdd 0 sg13g2_inv_1
Xdrive_p5 b5 b5_n vdd 0 sg13g2_inv_1
Xdrive_n6 b6_n code_step vdd 0 sg13g2_inv_1
Xdrive_p6 b6 b6_n vdd 0 sg13g2_inv_1
Xdrive_n7 b7_n code_step vdd 0 sg13g2_inv_1
Xdrive_p7 b7 b7_n vdd 0 sg13g2_inv_1
Xdrive_n8 b8_n code8 vdd 0 sg13g2_inv_1
Xdrive_p8 b8 b8_n vdd 0 sg13g2_inv_1
Xdrive_n9 b9_n code_step vdd 0 sg13g2_inv_1
Xdrive_p9 b9 b9_n vdd 0 sg13g2_inv_1
Xdrive_n10 b10_n code_step vdd 0 sg13g2_inv_1
Xdrive_p10 b10 b10_n vdd 0 sg13g2_inv_1
Xdrive_n11 b11_n code_step vdd 0 sg13g2_inv_1
Xdrive_p11 b11 b11_n vdd 0 sg13g2_inv_1

* Splitter and buffer, loops closed as in the channel
Xsplitter vdd iin out dump 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Xbuffer vdd 0 out out pforce pforce dump dump vbn vbp ibias_n ibias_p vbn vbp dgate dgate temtrim_buffer

* Bias lines with 10 pF and a user's copy on each, drains held near the force levels through 1 k
Cload_n vbn 0 10p
Cload_p vbp 0 10p
Xcopy_n copy_n vbn 0 0 sg13_lv_nmos w=6u l=8u
Rcopy_n copy_n level_n 1k
Vlevel_n level_n 0 0.33
Xcopy_p copy_p vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4
Rcopy_p copy_p level_p 1k
Vlevel_p level_p 0 {vdd-0.37}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) @n.xcopy_n.nsg13_lv_nmos[ids] @n.xcopy_p.nsg13_lv_pmos[ids]
.include benches/calibrate.ctl
tran 2n 13u
let copy_n = abs(@n.xcopy_n.nsg13_lv_nmos[ids])
let copy_p = abs(@n.xcopy_p.nsg13_lv_pmos[ids])
wrdata settle.txt copy_n copy_p
.endc
.end
