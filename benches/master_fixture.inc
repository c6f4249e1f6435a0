* Master at the reset code with the oscillator off

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Xtrim0 trim0 0 vdd 0 sg13g2_buf_1
Xtrim1 trim1 0 vdd 0 sg13g2_buf_1
Xtrim2 trim2 0 vdd 0 sg13g2_buf_1
Xtrim3 trim3 0 vdd 0 sg13g2_buf_1
Xtrim4 trim4 0 vdd 0 sg13g2_buf_1
Xtrim5 trim5 high vdd 0 sg13g2_buf_1
Xoscen osc_en 0 vdd 0 sg13g2_buf_1
Xmaster vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 osc_en iin 0 ibias_n ibias_p icomp 0 temtrim_master

* comparator bias diode, idle while the oscillator is off
Xcomparator_bias icomp icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
