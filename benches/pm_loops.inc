* Splitter and buffer with each loop opened between force and sense
* The inductor closes each loop at DC and the capacitor injects at the sense port.

Xsplitter vdd iin force_n force_d 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n temtrim_splitter
Xbuffer vdd 0 force_n sense_n force_p sense_p force_d sense_d vbn vbp ibias_n ibias_p temtrim_buffer
Cload_n vbn 0 10p
Cload_p vbp 0 10p
Lopen_n force_n sense_n 1e12
Lopen_p force_p sense_p 1e12
Lopen_d force_d sense_d 1e12
Cinject_n inject_n sense_n 1
Cinject_p inject_p sense_p 1
Cinject_d inject_d sense_d 1
Vinject_n inject_n 0 dc 0 ac 0
Vinject_p inject_p 0 dc 0 ac 0
Vinject_d inject_d 0 dc 0 ac 0
