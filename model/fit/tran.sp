bedeit model fit: harmonics of each half into a load
.include @HEADER@
.include @NETLIST@
.param input_cm=@INPUT_CM@ vcd_preset=@PRESET@ amplitude=@AMPLITUDE@ freq=@FREQ@ rload=@RLOAD@

* SUPPLIES, REFERENCE AND RESET
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Vrst rst_src 0 0
Rrst rst_src rst 50

* DIFFERENTIAL SINE
Vcm cm 0 {input_cm}
Vdiff diff 0 dc 0 sin(0 {amplitude} {freq})
Einp inp_src cm diff 0 0.5
Einn cm inn_src diff 0 0.5
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* DRIVER WITH THE PMOS HALF METERED AND THE LOOP OPEN
Xbias vdd 0 ib_in ib_out ib_sv bias
Xinput vdd 0 vinp vinn vbp po_meter pbo ib_in input_stage
Vpo po_meter po 0
Xoutput vdd 0 vbp po pbo trim rsth rsthb out ib_out output_stage
Xservo vdd 0 out vref trim rsth rsthb run cut cutb ib_sv servo
Rhold 0 hold 50
Rslow 0 slow 50
Xclamp vdd vccd 0 rst hold slow out vref rsth rsthb run cut cutb clamp
Vcd xservo.cd 0 {vcd_preset}

* LOAD RETURNED TO VREF
* With Cd held the servo cannot take the DC from out, so the load returns to the reference level.
Vsense out load 0
Rload load half {rload}
Vhalf half 0 {vdd/2}

.csparam period={1/freq}

.control
save i(vsense) i(vpo) out
let step = period/200
let stop = 6*period
tran $&step $&stop 0 $&step
linearize i(vsense) i(vpo) v(out)
wrdata harmonics.dat i(vsense) i(vpo) v(out)
.endc
.end
