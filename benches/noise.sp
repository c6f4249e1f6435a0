Bias current noise of a user copy on vbn at full scale, from .noise

.include benches/master_fixture.inc
.include benches/code_drivers.inc

* Splitter and buffer, as in the copy bench
Xsplitter vdd iin out_port dump 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Vout out_port out 0
Xbuffer vdd 0 out out pforce pforce dump dump vbn vbp ibias_n ibias_p vbn vbp dgate dgate temtrim_buffer
Cload_n vbn 0 10p
Cload_p vbp 0 10p

* One user copy on vbn with its drain held at 0.3 V, near the force level. Its drain current is
* read as a voltage through a 1 V/A transresistance, so that .noise gives amperes.
Xcopy_n copy_n vbn 0 0 sg13_lv_nmos w=6u l=8u
Vcopy_n copy_n 0 0.3
Hsense sense 0 Vcopy_n 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(visplit) i(vcopy_n) v(sense)
.include benches/calibrate.ctl

* Full scale
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  alter vcode$k dc = $supply
end
op
let copy_ua = -1e6 * i(vcopy_n)
echo "copy_ua = $&copy_ua"
destroy

* Output noise of the copy's current over the ECG band and beyond; the supply as the input
alter @vsupply[acmag] = 1
delete all
noise v(sense) vsupply dec 20 0.05 1e6
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
