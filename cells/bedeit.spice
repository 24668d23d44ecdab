.subckt bedeit vdd vccd vss vinp vinn vref rst hold slow out

* BLOCKS
Xbias vdd vss ib_in ib_out ib_sv bias
Xinput vdd vss vinp vinn vbp po pbo ib_in input_stage
Xoutput vdd vss vbp po pbo trim rsth rsthb out ib_out output_stage
Xservo vdd vss out vref trim rsth rsthb run cut cutb ib_sv servo
Xclamp vdd vccd vss rst hold slow out vref rsth rsthb run cut cutb clamp
.ends bedeit
