bedeit model fit: servo integrator, preset, reset switch and gain cut
.include @HEADER@
.include @NETLIST@

* SUPPLIES
* The bias block feeds the three servo copies, one output each.
Vdd vdd 0 {vdd}
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Xbias vdd 0 ib_reset ib_swing ib_open bias
Vrsth_on rsth_on_src 0 {vdd}
Rrsth_on rsth_on_src rsth_on 50
Vrsthb_on rsthb_on_src 0 0
Rrsthb_on rsthb_on_src rsthb_on 50
Vrsth_off rsth_off_src 0 0
Rrsth_off rsth_off_src rsth_off 50
Vrsthb_off rsthb_off_src 0 {vdd}
Rrsthb_off rsthb_off_src rsthb_off 50
* The trim node only loads the trim source, which is judged in the path fit.
Vtrim trim 0 1

* IN RESET
* A small current into Cd reads the preset switch.
Xreset vdd 0 vref vref trim rsth_on rsthb_on servo_run servo_cut servo_cutb ib_reset servo
Ipreset 0 xreset.cd 0

* OPEN LOOP WITH CD HELD
Vout_open out_open 0 {vdd/2} ac 0
Xopen vdd 0 out_open vref trim rsth_off rsthb_off servo_run servo_cut servo_cutb ib_open servo
Vcd xopen.cd 0 {vdd/2} ac 0

* OPEN LOOP WITH CD FREE
Vout_swing out_swing 0 {vdd/2}
Xswing vdd 0 out_swing vref trim rsth_off rsthb_off servo_run servo_cut servo_cutb ib_swing servo

.csparam supply={vdd}

* INTEGRATOR RUNNING, GAIN CUT OPEN
vservo_run servo_run 0 {vdd}
vservo_cut servo_cut 0 0
vservo_cutb servo_cutb 0 {vdd}

.control
save xreset.cd i(vcd) i(vtrim) xswing.cd

* PRESET AND RESET SWITCH
op
let preset_v = v(xreset.cd)
echo "preset_v = $&preset_v"
set preset = "$&preset_v"
let half_v = supply/2
set half = "$&half_v"
let above_v = half_v + 0.3
set above = "$&above_v"
let below_v = half_v - 0.3
set below = "$&below_v"
let near_above_v = half_v + 0.1
set near_above = "$&near_above_v"
let near_below_v = half_v - 0.1
set near_below = "$&near_below_v"
alter ipreset dc=1e-6
op
let rpreset_kohm = (v(xreset.cd) - $preset)/1e-6/1e3
echo "rpreset_kohm = $&rpreset_kohm"

* OFFSET AND LARGE SIGNAL
alter vcd dc=$preset
op
let ota_i0_na = 1e9*i(vcd)
echo "ota_i0_na = $&ota_i0_na"
alter vout_open dc=$above
op
let ota_high_na = 1e9*i(vcd)
echo "ota_high_na = $&ota_high_na"
alter vout_open dc=$below
op
let ota_low_na = 1e9*i(vcd)
echo "ota_low_na = $&ota_low_na"
alter vout_open dc=$half

* TRANSCONDUCTANCE
alter vout_open ac=1
ac dec 10 0.1 1e6
wrdata ota_ac.dat i(vcd)

* CD AND ITS LEAK
alter vout_open ac=0
alter vcd ac=1
ac dec 10 0.01 1e5
wrdata cd_ac.dat i(vcd)
wrdata trim_closed_ac.dat i(vtrim)

* SWING OF CD
alter vout_swing dc=$near_above
op
let cd_low_v = v(xswing.cd)
echo "cd_low_v = $&cd_low_v"
alter vout_swing dc=$near_below
op
let cd_high_v = v(xswing.cd)
echo "cd_high_v = $&cd_high_v"

* GAIN CUT OPEN
* Only the open copy's Cd is driven, so vtrim carries its trim current alone.
alter vservo_cut dc=$&supply
alter vservo_cutb dc=0
ac dec 10 0.01 1e5
wrdata cd_open_ac.dat i(vcd)
wrdata trim_open_ac.dat i(vtrim)
.endc
.end
