* Channel, logic and loads for the channel testbenches

.include spice/temtrim_analog.spice

.param ncopy_w=6u ncopy_l=8u

* bridges into and out of the logic
* The input bridges wait 200 ps, so the breakpoint that each edge forces falls after the
* oscillator's fast edges. With 10 ps the transient stopped at a trip with 'timestep too small'.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* bench supply for the drivers outside the channel
Vbench vbench 0 {vdd}

* 0.4 V reference through its source impedance
Vref vref_source 0 0.4
Rref vref_source vref 10k
Cref vref 0 1p

* clock, reset, calibration start, latch and serial interface from the bench through kit buffers
* The serial interface stays idle, sclk and sdi held high: reset loads the full-scale code, which the
* latch passes, and with no sclk edge after reset the word stays there. cal_start stays low, so the
* only search is the one after reset.
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 249.9n 500n)
Xclk clk clk_source vbench 0 sg13g2_buf_1
Xrst rst_n rst_source vbench 0 sg13g2_buf_1
Xcal_start cal_start 0 vbench 0 sg13g2_buf_1
Xlatch latch 0 vbench 0 sg13g2_buf_1
Xserial serial vbench vbench 0 sg13g2_buf_1

* calibration logic
Ain [cal_start serial serial latch osc_clk rst_n clk] [dcal_start dsclk dsdi dlatch dosc drst dclk] to_logic
* List cal_start and chop first: d_cosim maps the logic's vectors from their highest bit.
Alogic [dcal_start dsclk dsdi dlatch dosc drst dclk]
+ [dchop dsdo dcal_fail
+ dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ ddone drun den dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] calibration
Aout [dchop dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ ddone drun den dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [chop code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done osc_run osc_en trim5 trim4 trim3 trim2 trim1 trim0] from_logic

* channel
Xchannel vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 osc_en osc_run osc_clk chop
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 vbn vbp temtrim_analog

* bias lines and the output copy on vbn
Cvbn vbn 0 10p
Cvbp vbp 0 10p
Xcopy copy vbn 0 0 sg13_lv_nmos w={ncopy_w} l={ncopy_l}
Vcopy copy 0 0.3

