* Temtrim analog channel

.subckt temtrim_analog vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 osc_en osc_run osc_clk chop
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 vbn vbp

* trim and oscillator control from the logic
Xtrim0 trim0_a trim0 vdd vss sg13g2_buf_1
Xtrim1 trim1_a trim1 vdd vss sg13g2_buf_1
Xtrim2 trim2_a trim2 vdd vss sg13g2_buf_1
Xtrim3 trim3_a trim3 vdd vss sg13g2_buf_1
Xtrim4 trim4_a trim4 vdd vss sg13g2_buf_1
Xtrim5 trim5_a trim5 vdd vss sg13g2_buf_1
Xoscen osc_en_a osc_en vdd vss sg13g2_buf_1
Xoscrun osc_run_a osc_run vdd vss sg13g2_buf_1
Xchop chop_a chop vdd vss sg13g2_buf_1

* splitter switch drives from the latched code
Xcoden0 b0_n code0 vdd vss sg13g2_inv_1
Xcodep0 b0 b0_n vdd vss sg13g2_inv_1
Xcoden1 b1_n code1 vdd vss sg13g2_inv_1
Xcodep1 b1 b1_n vdd vss sg13g2_inv_1
Xcoden2 b2_n code2 vdd vss sg13g2_inv_1
Xcodep2 b2 b2_n vdd vss sg13g2_inv_1
Xcoden3 b3_n code3 vdd vss sg13g2_inv_1
Xcodep3 b3 b3_n vdd vss sg13g2_inv_1
Xcoden4 b4_n code4 vdd vss sg13g2_inv_1
Xcodep4 b4 b4_n vdd vss sg13g2_inv_1
Xcoden5 b5_n code5 vdd vss sg13g2_inv_1
Xcodep5 b5 b5_n vdd vss sg13g2_inv_1
Xcoden6 b6_n code6 vdd vss sg13g2_inv_1
Xcodep6 b6 b6_n vdd vss sg13g2_inv_1
Xcoden7 b7_n code7 vdd vss sg13g2_inv_1
Xcodep7 b7 b7_n vdd vss sg13g2_inv_1
Xcoden8 b8_n code8 vdd vss sg13g2_inv_1
Xcodep8 b8 b8_n vdd vss sg13g2_inv_1
Xcoden9 b9_n code9 vdd vss sg13g2_inv_1
Xcodep9 b9 b9_n vdd vss sg13g2_inv_1
Xcoden10 b10_n code10 vdd vss sg13g2_inv_1
Xcodep10 b10 b10_n vdd vss sg13g2_inv_1
Xcoden11 b11_n code11 vdd vss sg13g2_inv_1
Xcodep11 b11 b11_n vdd vss sg13g2_inv_1

* master, splitter and buffer
Xmaster vdd vss trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a osc_en_a isplit iosc ibias_n ibias_p icomp vss
+ temtrim_master
Xsplitter vdd isplit out dump vss b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Xbuffer vdd vss out out pforce pforce dump dump vbn vbp ibias_n ibias_p vbn vbp dgate dgate temtrim_buffer

* oscillator
Xramp vdd vss iosc trip osc osc_run_a temtrim_ramp
Xcomparator vdd vss iosc vref trip icomp chop_a osc_en_a temtrim_comparator
Xoscout osc_clk osc vdd vss sg13g2_buf_1

* estimated wire loads between blocks
Cwisplit isplit vss 15f
Cwiosc iosc vss 15f ; the feed and the ramp are one net
Cwout out vss 15f
Cwdump dump vss 15f
Cwibn ibias_n vss 10f
Cwibp ibias_p vss 10f
Cwicomp icomp vss 10f
Cwtrip trip vss 5f
Cwosc osc vss 5f
Cwvref vref vss 10f

.ends temtrim_analog
