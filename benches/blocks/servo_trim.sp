servo trim source against the Cd voltage, preset and range

* SUPPLIES
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* PRESET
* In reset, with out at vref and with out 0.5 V above it so that the OTA is driven to its limit.
rref_reset half reference_reset 50
vout_reset out_reset_source 0 {vdd/2}
rout_reset out_reset_source out_reset 50
vrsth rsth_source 0 {vdd}
rrsth rsth_source rsth 50
vrsthb rsthb_source 0 0
rrsthb rsthb_source rsthb 50
iib_reset vdd ib_reset 20u
xreset vdd 0 out_reset reference_reset trim_reset rsth rsthb servo_run servo_cut servo_cutb ib_reset servo
vmeter_reset trim_reset diode_reset 0
itrim_reset vdd diode_reset 330u
xdiode_reset diode_reset diode_reset 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FORCED CD
* The Cd node is driven from the bench with the preset switch open.
vrsth_off rsth_off_source 0 0
rrsth_off rsth_off_source rsth_off 50
vrsthb_off rsthb_off_source 0 {vdd}
rrsthb_off rsthb_off_source rsthb_off 50
rref_forced half reference_forced 50
iib_forced vdd ib_forced 20u
xforced vdd 0 reference_forced reference_forced trim_forced rsth_off rsthb_off servo_run servo_cut servo_cutb ib_forced servo
vcd xforced.cd 0 {vdd/2}
vmeter_forced trim_forced diode_forced 0
itrim_forced vdd diode_forced 330u
xdiode_forced diode_forced diode_forced 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OPEN LOOP
* out is held 0.1 V off vref, so the integrator winds Cd to the end of its swing.
rref_open half reference_open 50
vout_open out_open_source 0 {vdd/2}
rout_open out_open_source out_open 50
iib_open vdd ib_open 20u
xopen vdd 0 out_open reference_open trim_open rsth_off rsthb_off servo_run servo_cut servo_cutb ib_open servo
vmeter_open trim_open diode_open 0
itrim_open vdd diode_open 330u
xdiode_open diode_open diode_open 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INTEGRATOR RUNNING, GAIN CUT OPEN
vservo_run servo_run 0 {vdd}
vservo_cut servo_cut 0 0
vservo_cutb servo_cutb 0 {vdd}

.control
save half vdd xreset.cd trim_reset vmeter_reset#branch xforced.cd vmeter_forced#branch xopen.cd vmeter_open#branch

* PRESET
op
let preset_v = v(xreset.cd)
let trim_preset_ua = 1e6*i(vmeter_reset)
let trim_v = v(trim_reset)
let driven = v(half)+0.5
let above = v(half)+0.1
let below = v(half)-0.1
set preset = $&preset_v
set driven = $&driven
set above = $&above
set below = $&below
print preset_v trim_preset_ua trim_v
alter vout_reset dc=$driven
op
let trim_preset_driven_ua = 1e6*i(vmeter_reset)
print trim_preset_driven_ua

* TRIM CURVE
dc vcd 0.5 $&v(vdd) 0.002
let injected = i(vmeter_forced)
let gm5 = deriv(injected)
meas dc gm5_at_preset find gm5 at=$preset
meas dc cd_plus25_v find v(xforced.cd) when injected=25e-6
meas dc cd_minus25_v find v(xforced.cd) when injected=-25e-6
let gm5_us = -1e6*gm5_at_preset
let cd_span_v = cd_minus25_v-cd_plus25_v
print gm5_us cd_plus25_v cd_minus25_v cd_span_v

* RANGE
alter vout_open dc=$above
op
let trim_max_ua = 1e6*i(vmeter_open)
let cd_low_v = v(xopen.cd)
print trim_max_ua cd_low_v
alter vout_open dc=$below
op
let trim_min_ua = 1e6*i(vmeter_open)
let cd_high_v = v(xopen.cd)
print trim_min_ua cd_high_v
.endc
.end
