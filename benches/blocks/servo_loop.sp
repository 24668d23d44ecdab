servo loop gain against the output stage model
.param rtissue=7k

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vref vref_source 0 {vdd/2} ac 1
rref vref_source vref 50
vrsth rsth_source 0 0
rrsth rsth_source rsth 50
vrsthb rsthb_source 0 {vdd}
rrsthb rsthb_source rsthb 50
vmeter_supply vdd servo_vdd 0
iib servo_vdd ib_sv 20u

* DEVICE UNDER TEST
xservo servo_vdd 0 out vref trim rsth rsthb servo_run servo_cut servo_cutb ib_sv servo

* OUTPUT STAGE MODEL
itrim vdd trim 330u
xtrim_diode trim trim 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout_sink out trim 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
iout_source vdd out 660u
rstage out half 2meg

* LOAD
rtissue out tissue {rtissue}
cblock tissue 0 10u

* INTEGRATOR RUNNING, GAIN CUT OPEN
vservo_run servo_run 0 {vdd}
vservo_cut servo_cut 0 0
vservo_cutb servo_cutb 0 {vdd}

.control
save out vref trim xservo.cd vmeter_supply#branch

* 600 OHM
alterparam rtissue=600
reset
op
let offset_600_mv = 1e3*(v(out)-v(vref))
let trim_600_v = v(trim)
let supply_ua = 1e6*i(vmeter_supply)
print offset_600_mv trim_600_v supply_ua
ac dec 100 0.1 1e6
let loop = (v(out)/v(vref))/(1-v(out)/v(vref))
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
meas ac fc_600_hz when loop_mag=1 fall=1
meas ac phase_600 find loop_phase when loop_mag=1 fall=1
let pm_600_deg = 180+phase_600
print fc_600_hz pm_600_deg

* 7 KOHM
alterparam rtissue=7k
reset
op
let offset_7k_mv = 1e3*(v(out)-v(vref))
print offset_7k_mv
ac dec 100 0.1 1e6
let loop = (v(out)/v(vref))/(1-v(out)/v(vref))
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
let return_mag = mag(1+loop)
meas ac fc_7k_hz when loop_mag=1 fall=1
meas ac phase_7k find loop_phase when loop_mag=1 fall=1
meas ac return_10k find return_mag at=10e3
meas ac loop_phase_10k_deg find loop_phase at=10e3
let pm_7k_deg = 180+phase_7k
let gain_error_10k_pct = 100*(1-1/return_10k)
let excess_pole_khz = 10/tan(pi*(-90-loop_phase_10k_deg)/180)
print fc_7k_hz pm_7k_deg gain_error_10k_pct loop_phase_10k_deg excess_pole_khz
.endc
.end
