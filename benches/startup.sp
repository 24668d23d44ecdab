bias start-up from the zero-current state
.include ../cells/bias.spice
.include ../cells/input_stage.spice
.include ../cells/output_stage.spice
.include ../cells/servo.spice
.include ../cells/clamp.spice

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 1m {vdd} 2m {vdd})
Vccd vccd 0 pwl(0 0 1m {vccd} 2m {vccd})

* BIAS WITH ITS REAL LOADS
* The blocks are wired as in the top cell, with a meter in each bias line. rst is held high,
* as it is through the first reset after power-up.
Xbias vdd 0 ib_in ib_out ib_sv bias
Vmeter_in ib_in ib_in_load 0
Vmeter_out ib_out ib_out_load 0
Vmeter_sv ib_sv ib_sv_load 0
Xinput vdd 0 vinp vinn vbp po pbo ib_in_load input_stage
Xoutput vdd 0 vbp po pbo trim rsth rsthb out ib_out_load output_stage
Xservo vdd 0 out vref trim rsth rsthb run cut cutb ib_sv_load servo
Rhold 0 hold 50
Rslow 0 slow 50
Xclamp vdd vccd 0 rst hold slow out vref rsth rsthb run cut cutb clamp
Cw_ib_in ib_in 0 50f $ top cell wiring, from its extraction
Cw_ib_out ib_out 0 30f $ top cell wiring, from its extraction
Cw_ib_sv ib_sv 0 35f $ top cell wiring, from its extraction

* INPUTS THROUGH 50 OHM
Bcm cm 0 v = v(vdd) - 2.4 > 0 ? v(vdd) - 2.4 : 0
Rinp cm vinp 50
Rinn cm vinn 50
Bref vref_src 0 v = v(vdd)/2
Rref vref_src vref 50
Rrst vccd rst 50

* LOAD
Vsense out load 0
Rtissue load block 1k
Cblock block 0 10u

* ZERO-CURRENT STATE
* The ramp starts at 0 V, so these values are the zero-current state at t = 0. Without uic the
* rest of the circuit is solved around them.
.ic v(xbias.nb)=0 v(xbias.pg)=0 v(xbias.pc)=0 v(xbias.sx)=0 v(xbias.ns)=0

.control
tran 1u 1.1m
let last = length(time) - 1
let iref_ua = i(vmeter_in)[last]*1e6
let iout_ua = i(vmeter_out)[last]*1e6
let isv_ua = i(vmeter_sv)[last]*1e6
let startup_vgs = v(xbias.sx)[last] - v(xbias.nb)[last]
echo "iref_ua = $&iref_ua"
echo "iout_ua = $&iout_ua"
echo "isv_ua = $&isv_ua"
echo "startup_vgs = $&startup_vgs"
.endc
.end
