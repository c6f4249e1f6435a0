Temtrim user copy on vbn at full scale against the splitter input

* Power and trim code
.param trim_code=32
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
Vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
Vtrim5 trim5 0 {vdd * floor(trim_code / 32)}

* Master with the oscillator off, as after calibration
Xmaster vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 0 isplit 0 ibias_n ibias_p icomp 0 temtrim_master
Xcomparator_bias icomp icomp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* Splitter at full scale, its input read at the port
Visplit isplit iin 0
Xsplitter vdd iin out dump 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 temtrim_splitter
Xbuffer vdd 0 out out pforce pforce dump dump vbn vbp ibias_n ibias_p vbn vbp dgate dgate temtrim_buffer

* User copy on vbn, drain at 0.3 V as in the channel testbench
Xcopy copy vbn 0 0 sg13_lv_nmos w=6u l=8u
Vcopy copy 0 0.3

.control
set num_threads=1
save i(visplit) i(vcopy)
op
let input_ua = 1e6 * i(visplit)
let copy_ua = -1e6 * i(vcopy)
echo "bias_input_ua = $&input_ua"
echo "bias_copy_ua = $&copy_ua"
.endc
.end
