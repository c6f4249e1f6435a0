* Calibrated master sinking the comparator bias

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

* Hold osc_en high, since low cuts icomp
Xmaster vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 vdd isplit master_osc ibias_n ibias_p icomp 0 temtrim_master

* splitter input current, read at the port, into one ladder unit and a diode near 0.3 V
Visplit isplit iin 0
Xsplit_unit split_out 0 iin vdd sg13_lv_pmos w=10u l=5u
Xsplit_load split_out split_out 0 0 sg13_lv_nmos w=8u l=2u

* oscillator copy held mid-ramp, bias copies into diodes
Vmaster_osc master_osc 0 0.2
Xbias_n_load ibias_n ibias_n 0 0 sg13_lv_nmos w=4u l=4u
Xbias_p_load ibias_p ibias_p vdd vdd sg13_lv_pmos w=16u l=4u ng=2

* current that calibration gives at this corner
.csparam calibrated_current = {10u * mim_scale}
