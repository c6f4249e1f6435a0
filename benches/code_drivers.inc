* Splitter code from bench sources through kit inverters

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Vcode8 code8 0 0
Vcode9 code9 0 0
Vcode10 code10 0 0
Vcode11 code11 0 0
Xdrive_n0 b0_n code0 vdd 0 sg13g2_inv_1
Xdrive_p0 b0 b0_n vdd 0 sg13g2_inv_1
Xdrive_n1 b1_n code1 vdd 0 sg13g2_inv_1
Xdrive_p1 b1 b1_n vdd 0 sg13g2_inv_1
Xdrive_n2 b2_n code2 vdd 0 sg13g2_inv_1
Xdrive_p2 b2 b2_n vdd 0 sg13g2_inv_1
Xdrive_n3 b3_n code3 vdd 0 sg13g2_inv_1
Xdrive_p3 b3 b3_n vdd 0 sg13g2_inv_1
Xdrive_n4 b4_n code4 vdd 0 sg13g2_inv_1
Xdrive_p4 b4 b4_n vdd 0 sg13g2_inv_1
Xdrive_n5 b5_n code5 vdd 0 sg13g2_inv_1
Xdrive_p5 b5 b5_n vdd 0 sg13g2_inv_1
Xdrive_n6 b6_n code6 vdd 0 sg13g2_inv_1
Xdrive_p6 b6 b6_n vdd 0 sg13g2_inv_1
Xdrive_n7 b7_n code7 vdd 0 sg13g2_inv_1
Xdrive_p7 b7 b7_n vdd 0 sg13g2_inv_1
Xdrive_n8 b8_n code8 vdd 0 sg13g2_inv_1
Xdrive_p8 b8 b8_n vdd 0 sg13g2_inv_1
Xdrive_n9 b9_n code9 vdd 0 sg13g2_inv_1
Xdrive_p9 b9 b9_n vdd 0 sg13g2_inv_1
Xdrive_n10 b10_n code10 vdd 0 sg13g2_inv_1
Xdrive_p10 b10 b10_n vdd 0 sg13g2_inv_1
Xdrive_n11 b11_n code11 vdd 0 sg13g2_inv_1
Xdrive_p11 b11 b11_n vdd 0 sg13g2_inv_1
