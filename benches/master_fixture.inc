* Master with the oscillator off and the trim from bench sources

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}

* trim code, reset code 100000 until a search moves it
Vtrim0 trim_code0 0 0
Vtrim1 trim_code1 0 0
Vtrim2 trim_code2 0 0
Vtrim3 trim_code3 0 0
Vtrim4 trim_code4 0 0
Vtrim5 trim_code5 0 {vdd}
Xtrim0 trim0 trim_code0 vdd 0 sg13g2_buf_1
Xtrim1 trim1 trim_code1 vdd 0 sg13g2_buf_1
Xtrim2 trim2 trim_code2 vdd 0 sg13g2_buf_1
Xtrim3 trim3 trim_code3 vdd 0 sg13g2_buf_1
Xtrim4 trim4 trim_code4 vdd 0 sg13g2_buf_1
Xtrim5 trim5 trim_code5 vdd 0 sg13g2_buf_1
Xoscen osc_en 0 vdd 0 sg13g2_buf_1
Xmaster vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 osc_en isplit 0 ibias_n ibias_p icomp 0 temtrim_master

* splitter input current, read at the port
Visplit isplit iin 0

* comparator bias diode, idle while the oscillator is off
Xcomparator_bias icomp icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* current that calibration gives at this corner
.csparam calibrated_current = {10u * mim_scale}
