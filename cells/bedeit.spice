.subckt bedeit vdd vccd vss vinp vinn vref rst out

* BLOCKS
Xbias vdd vss ib_in ib_out ib_sv bias
Xinput vdd vss vinp vinn vbp po pbo ib_in input_stage
Xoutput vdd vss vbp po pbo trim rsth rsthb out ib_out output_stage
Xservo vdd vss out vref trim rsth rsthb ib_sv servo
Xclamp vdd vccd vss rst out vref rsth rsthb clamp

* WIRE ESTIMATES
Cw_out out vss 100f $ wire estimate, output route to the pad
Cw_po po vss 30f $ wire estimate
Cw_pbo pbo vss 30f $ wire estimate
Cw_vbp vbp vss 30f $ wire estimate
Cw_trim trim vss 30f $ wire estimate
Cw_vref vref vss 50f $ wire estimate
Cw_rsth rsth vss 40f $ wire estimate
Cw_rsthb rsthb vss 40f $ wire estimate
Cw_ib_in ib_in vss 20f $ wire estimate
Cw_ib_out ib_out vss 20f $ wire estimate
Cw_ib_sv ib_sv vss 20f $ wire estimate
.ends bedeit
