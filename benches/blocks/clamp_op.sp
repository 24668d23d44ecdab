clamp level shifter, switch and static currents
.include ../../cells/clamp.spice

* RESET TOGGLED
Vddtoggle vdd_toggle 0 {vdd}
Vccdtoggle vccd_toggle 0 {vccd}
Vrst rst_source 0 PWL(0 0 200n 0 202n {vccd} 2200n {vccd} 2202n 0 4200n 0)
Rrst rst_source rst_toggle 50
Vreftoggle vref_source_toggle 0 {vdd/2}
Rreftoggle vref_source_toggle vref_toggle 50
Rbleed out_toggle vref_toggle 1meg $ keeps out defined while the switch is off
Rholdtoggle 0 hold_toggle 50
Rslowtoggle 0 slow_toggle 50
XTOGGLE vdd_toggle vccd_toggle 0 rst_toggle hold_toggle slow_toggle out_toggle vref_toggle rsth_toggle rsthb_toggle run_toggle cut_toggle cutb_toggle clamp
Cgatetoggle rsth_toggle 0 100f $ gates in the output stage and servo
Cgatebtoggle rsthb_toggle 0 100f $ gates in the output stage and servo
Cwiretoggle rsth_toggle 0 40f $ wire estimate across the driver
Cwirebtoggle rsthb_toggle 0 40f $ wire estimate across the driver

* SWITCH ON
Vddon vdd_on 0 {vdd}
Vccdon vccd_on 0 {vccd}
Rrston vccd_on rst_on 50
Vrefon vref_source_on 0 {vdd/2}
Rrefon vref_source_on vref_on 50
Iforce 0 out_on 10u
Rholdon 0 hold_on 50
Rslowon 0 slow_on 50
XON vdd_on vccd_on 0 rst_on hold_on slow_on out_on vref_on rsth_on rsthb_on run_on cut_on cutb_on clamp
Cgateon rsth_on 0 140f $ gates and wire
Cgatebon rsthb_on 0 140f $ gates and wire

* SWITCH OFF
Rrstoff 0 rst_off 50
Vrefoff vref_source_off 0 {vdd/2}
Rrefoff vref_source_off vref_off 50
Vout out_off 0 0.9 ac 1
Rholdoff 0 hold_off 50
Rslowoff 0 slow_off 50
XOFF vdd_on vccd_on 0 rst_off hold_off slow_off out_off vref_off rsth_off rsthb_off run_off cut_off cutb_off clamp
Cgateoff rsth_off 0 140f $ gates and wire
Cgateboff rsthb_off 0 140f $ gates and wire

.csparam supply={vdd}
.csparam logic_supply={vccd}

.control
tran 0.1n 4200n
let half_vccd = logic_supply/2
let half_vdd = supply/2
meas tran delay_rise trig v(rst_toggle) val=half_vccd rise=1 targ v(rsth_toggle) val=half_vdd rise=1 > /dev/null
meas tran delay_fall trig v(rst_toggle) val=half_vccd fall=1 targ v(rsth_toggle) val=half_vdd fall=1 > /dev/null
meas tran rsth_high find v(rsth_toggle) at=2100n > /dev/null
meas tran rsthb_high find v(rsthb_toggle) at=4100n > /dev/null
meas tran idd_high avg i(vddtoggle) from=1700n to=2100n > /dev/null
meas tran iccd_high avg i(vccdtoggle) from=1700n to=2100n > /dev/null
meas tran idd_low avg i(vddtoggle) from=3700n to=4100n > /dev/null
meas tran iccd_low avg i(vccdtoggle) from=3700n to=4100n > /dev/null
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let rsth_high_v = rsth_high
let rsthb_high_v = rsthb_high
let idd_high_na = -idd_high*1e9
let iccd_high_na = -iccd_high*1e9
let idd_low_na = -idd_low*1e9
let iccd_low_na = -iccd_low*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "rsth_high_v = $&rsth_high_v"
echo "rsthb_high_v = $&rsthb_high_v"
echo "idd_high_na = $&idd_high_na"
echo "iccd_high_na = $&iccd_high_na"
echo "idd_low_na = $&idd_low_na"
echo "iccd_low_na = $&iccd_low_na"

op
let ron_kohm = (v(out_on) - v(vref_on))/10u/1000
echo "ron_kohm = $&ron_kohm"

* Ron is swept over the output range with vref moved along, so each point is the small-signal
* resistance there. The chord from out to vref can never exceed the largest of them.
dc vrefon 0.9 2.1 0.05
let ron_sweep = (v(out_on) - v(vref_on))/10u/1000
let ron_max_kohm = vecmax(ron_sweep)
echo "ron_max_kohm = $&ron_max_kohm"

dc vout 0.9 2.1 0.6
let leak_sweep = abs(i(vout))*1e9
let leak_na = vecmax(leak_sweep)
echo "leak_na = $&leak_na"

ac lin 1 1e6 1e6
let cout_off_ff = abs(imag(i(vout)))/(2*pi*1e6)*1e15
echo "cout_off_ff = $&cout_off_ff"
.endc
.end
