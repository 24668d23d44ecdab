.subckt bedeit vdd vccd vss vinp vinn vref rst out

* BLOCKS
Xbias vdd vss ib_in ib_out ib_sv bias
Xinput vdd vss vinp vinn vbp po pbo ib_in input_stage
Xoutput vdd vss vbp po pbo trim rsth rsthb out ib_out output_stage
Xservo vdd vss out vref trim rsth rsthb ib_sv servo
Xclamp vdd vccd vss rst out vref rsth rsthb clamp
.ends bedeit
