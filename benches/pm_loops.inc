* Splitter and buffer with each loop broken between its amplifier output and its line
* Each break holds a series voltage source and a current source into the line, so that the loop
* gain comes from a voltage and a current injection and the loading on both sides counts.

Xsplitter vdd iin force_n force_d 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Xbuffer vdd 0 force_n force_n force_p force_p force_d force_d line_n line_p ibias_n ibias_p
+ amp_n amp_p amp_d line_d temtrim_buffer
Cload_n line_n 0 10p
Cload_p line_p 0 10p
Vbreak_n line_n amp_n dc 0 ac 0
Vbreak_p line_p amp_p dc 0 ac 0
Vbreak_d line_d amp_d dc 0 ac 0
Iinject_n 0 line_n dc 0 ac 0
Iinject_p 0 line_p dc 0 ac 0
Iinject_d 0 line_d dc 0 ac 0
