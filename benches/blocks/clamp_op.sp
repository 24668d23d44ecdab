clamp level shifters, switch, static currents and the state without vccd
.include ../../cells/clamp.spice

* MODE PIN TIMES
* rst is high from 0.2 to 2.2 us. hold and slow then step through every pair of states, with hold
* and slow moving against each other at 11.4 and 12.4 us, where cut must stay high.
.param edge=2n
.param slow_up=4.4u hold_up=5.4u hold_down=6.4u slow_down=7.4u hold_up2=8.4u slow_up2=9.4u
.param slow_down2=10.4u swap=11.4u swap2=12.4u hold_down2=13.4u

* RESET AND MODE PINS TOGGLED
Vddtoggle vdd_toggle 0 {vdd}
Vccdtoggle vccd_toggle 0 {vccd}
Vrst rst_source 0 PWL(0 0 200n 0 202n {vccd} 2200n {vccd} 2202n 0 4200n 0)
Rrst rst_source rst_toggle 50
Vhold hold_source 0 PWL(0 0 {hold_up} 0 {hold_up+edge} {vccd} {hold_down} {vccd} {hold_down+edge} 0
+ {hold_up2} 0 {hold_up2+edge} {vccd} {swap} {vccd} {swap+edge} 0 {swap2} 0 {swap2+edge} {vccd}
+ {hold_down2} {vccd} {hold_down2+edge} 0)
Rhold hold_source hold_toggle 50
Vslow slow_source 0 PWL(0 0 {slow_up} 0 {slow_up+edge} {vccd} {slow_down} {vccd} {slow_down+edge} 0
+ {slow_up2} 0 {slow_up2+edge} {vccd} {slow_down2} {vccd} {slow_down2+edge} 0
+ {swap} 0 {swap+edge} {vccd} {swap2} {vccd} {swap2+edge} 0)
Rslow slow_source slow_toggle 50
Vreftoggle vref_source_toggle 0 {vdd/2}
Rreftoggle vref_source_toggle vref_toggle 50
Rbleed out_toggle vref_toggle 1meg $ keeps out defined while the switch is off
XTOGGLE vdd_toggle vccd_toggle 0 rst_toggle hold_toggle slow_toggle out_toggle vref_toggle rsth_toggle rsthb_toggle run_toggle cut_toggle cutb_toggle clamp
Cgatetoggle rsth_toggle 0 100f $ gates in the output stage and servo
Cgatebtoggle rsthb_toggle 0 100f $ gates in the output stage and servo
Cwiretoggle rsth_toggle 0 40f $ wire estimate across the driver
Cwirebtoggle rsthb_toggle 0 40f $ wire estimate across the driver
Cruntoggle run_toggle 0 50f $ servo tail switch and wire
Ccuttoggle cut_toggle 0 50f $ servo cut switch and wire
Ccutbtoggle cutb_toggle 0 50f $ servo cut switch and wire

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

* VDD RAMP WITHOUT VCCD
Vddramp vdd_ramp 0 PWL(0 0 100u {vdd})
Vccdramp vccd_ramp 0 0
Rrstramp 0 rst_ramp 50
Rholdramp 0 hold_ramp 50
Rslowramp 0 slow_ramp 50
Vreframp vref_source_ramp 0 PWL(0 0 100u {vdd/2})
Rreframp vref_source_ramp vref_ramp 50
Rbleedramp out_ramp vref_ramp 1meg
XRAMP vdd_ramp vccd_ramp 0 rst_ramp hold_ramp slow_ramp out_ramp vref_ramp rsth_ramp rsthb_ramp run_ramp cut_ramp cutb_ramp clamp
Cramp1 rsth_ramp 0 140f
Cramp2 rsthb_ramp 0 140f
Cramp3 run_ramp 0 50f
Cramp4 cut_ramp 0 50f
Cramp5 cutb_ramp 0 50f

* VCCD LOST WITH VDD UP
* Every latch starts in the state opposite to the one that lvoff forces: rst low, hold and slow
* high. The logic inputs fall with vccd, as a driver on vccd would.
Vccddrop vccd_drop 0 PWL(0 {vccd} 150u {vccd} 160u 0)
Rrstdrop 0 rst_drop 50
Rholddrop vccd_drop hold_drop 50
Rslowdrop vccd_drop slow_drop 50
Vrefdrop vref_source_drop 0 {vdd/2}
Rrefdrop vref_source_drop vref_drop 50
Rbleeddrop out_drop vref_drop 1meg
XDROP vdd_on vccd_drop 0 rst_drop hold_drop slow_drop out_drop vref_drop rsth_drop rsthb_drop run_drop cut_drop cutb_drop clamp
Cdrop1 rsth_drop 0 140f
Cdrop2 rsthb_drop 0 140f
Cdrop3 run_drop 0 50f
Cdrop4 cut_drop 0 50f
Cdrop5 cutb_drop 0 50f

.csparam supply={vdd}
.csparam logic_supply={vccd}

.control
* SHIFTERS WITH VCCD UP
* Steps of at most 0.5 ns keep the delays within about 5% of a 0.1 ns run.
tran 0.1n 14.4u 0 0.5n
let half_vccd = logic_supply/2
let half_vdd = supply/2
meas tran delay_rise trig v(rst_toggle) val=half_vccd rise=1 targ v(rsth_toggle) val=half_vdd rise=1 > /dev/null
meas tran delay_fall trig v(rst_toggle) val=half_vccd fall=1 targ v(rsth_toggle) val=half_vdd fall=1 > /dev/null
meas tran run_fall trig v(hold_toggle) val=half_vccd rise=1 targ v(run_toggle) val=half_vdd fall=1 > /dev/null
meas tran run_rise trig v(hold_toggle) val=half_vccd fall=1 targ v(run_toggle) val=half_vdd rise=1 > /dev/null
meas tran cut_rise trig v(slow_toggle) val=half_vccd rise=1 targ v(cut_toggle) val=half_vdd rise=1 > /dev/null
meas tran cut_fall trig v(slow_toggle) val=half_vccd fall=1 targ v(cut_toggle) val=half_vdd fall=1 > /dev/null
meas tran cutb_fall trig v(slow_toggle) val=half_vccd rise=1 targ v(cutb_toggle) val=half_vdd fall=1 > /dev/null
meas tran cutb_rise trig v(slow_toggle) val=half_vccd fall=1 targ v(cutb_toggle) val=half_vdd rise=1 > /dev/null
meas tran rsth_high find v(rsth_toggle) at=2100n > /dev/null
meas tran rsthb_high find v(rsthb_toggle) at=4100n > /dev/null
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let run_fall_ns = run_fall*1e9
let run_rise_ns = run_rise*1e9
let cut_rise_ns = cut_rise*1e9
let cut_fall_ns = cut_fall*1e9
let cutb_fall_ns = cutb_fall*1e9
let cutb_rise_ns = cutb_rise*1e9
let rsth_high_v = rsth_high
let rsthb_high_v = rsthb_high
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "run_fall_ns = $&run_fall_ns"
echo "run_rise_ns = $&run_rise_ns"
echo "cut_rise_ns = $&cut_rise_ns"
echo "cut_fall_ns = $&cut_fall_ns"
echo "cutb_fall_ns = $&cutb_fall_ns"
echo "cutb_rise_ns = $&cutb_rise_ns"
echo "rsth_high_v = $&rsth_high_v"
echo "rsthb_high_v = $&rsthb_high_v"

* levels at the end of each state, and the least of them toward its rail in % of vdd
meas tran run_high_a find v(run_toggle) at=5.3u > /dev/null
meas tran run_high_b find v(run_toggle) at=14.3u > /dev/null
meas tran run_low_a find v(run_toggle) at=6.3u > /dev/null
meas tran run_low_b find v(run_toggle) at=11.3u > /dev/null
meas tran cut_high_a find v(cut_toggle) at=7.3u > /dev/null
meas tran cut_high_b find v(cut_toggle) at=13.3u > /dev/null
meas tran cut_low_a find v(cut_toggle) at=4.3u > /dev/null
meas tran cut_low_b find v(cut_toggle) at=14.3u > /dev/null
meas tran cutb_high_a find v(cutb_toggle) at=4.3u > /dev/null
meas tran cutb_high_b find v(cutb_toggle) at=14.3u > /dev/null
meas tran cutb_low_a find v(cutb_toggle) at=7.3u > /dev/null
meas tran cutb_low_b find v(cutb_toggle) at=13.3u > /dev/null
meas tran rsth_low find v(rsth_toggle) at=4.1u > /dev/null
meas tran rsthb_low find v(rsthb_toggle) at=2.1u > /dev/null
let run_high_v = min(run_high_a, run_high_b)
let run_low_v = max(run_low_a, run_low_b)
let cut_high_v = min(cut_high_a, cut_high_b)
let cut_low_v = max(cut_low_a, cut_low_b)
let cutb_high_v = min(cutb_high_a, cutb_high_b)
let cutb_low_v = max(cutb_low_a, cutb_low_b)
echo "run_high_v = $&run_high_v"
echo "run_low_v = $&run_low_v"
echo "cut_high_v = $&cut_high_v"
echo "cut_low_v = $&cut_low_v"
echo "cutb_high_v = $&cutb_high_v"
echo "cutb_low_v = $&cutb_low_v"
let high_least = min(min(rsth_high, rsthb_high), min(run_high_v, min(cut_high_v, cutb_high_v)))
let low_most = max(max(rsth_low, rsthb_low), max(run_low_v, max(cut_low_v, cutb_low_v)))
let level_pct = 100*min(high_least/supply, 1 - low_most/supply)
echo "level_pct = $&level_pct"

* crossings of vdd/2 beyond the 18 edges that the inputs call for
let edges = 0
foreach node rsth_toggle rsthb_toggle run_toggle cut_toggle cutb_toggle
  let above = v($node) gt half_vdd
  let points = length(above)
  let steps = abs(above[1,points-1] - above[0,points-2])
  let edges = edges + mean(steps)*length(steps)
end
let extra_edges = floor(edges + 0.5) - 18
echo "extra_edges = $&extra_edges"

* largest move of an output while only other inputs change
let cut_sag = supply - v(cut_toggle)
let run_sag = supply - v(run_toggle)
let rsthb_sag = supply - v(rsthb_toggle)
let cutb_sag = supply - v(cutb_toggle)
meas tran glitch_cut_a max cut_sag from=4.6u to=7.35u > /dev/null
meas tran glitch_cut_b max cut_sag from=8.6u to=13.35u > /dev/null
meas tran glitch_cutb_a max v(cutb_toggle) from=4.6u to=7.35u > /dev/null
meas tran glitch_cutb_b max v(cutb_toggle) from=8.6u to=13.35u > /dev/null
meas tran glitch_cut_c max v(cut_toggle) from=0.1u to=4.35u > /dev/null
meas tran glitch_cutb_c max cutb_sag from=0.1u to=4.35u > /dev/null
meas tran glitch_run_a max run_sag from=0.1u to=5.35u > /dev/null
meas tran glitch_run_b max run_sag from=6.6u to=8.35u > /dev/null
meas tran glitch_run_c max v(run_toggle) from=8.6u to=11.35u > /dev/null
meas tran glitch_rsth max v(rsth_toggle) from=2.4u to=14.4u > /dev/null
meas tran glitch_rsthb max rsthb_sag from=2.4u to=14.4u > /dev/null
let glitch_cut = max(max(glitch_cut_a, glitch_cut_b), max(glitch_cut_c, max(glitch_cutb_a, max(glitch_cutb_b, glitch_cutb_c))))
let glitch_other = max(max(glitch_run_a, glitch_run_b), max(glitch_run_c, max(glitch_rsth, glitch_rsthb)))
let glitch_mv = max(glitch_cut, glitch_other)*1000
echo "glitch_mv = $&glitch_mv"

meas tran lvoff_on max v(xtoggle.lvoff) from=0 to=14.4u > /dev/null
let lvoff_on_mv = lvoff_on*1000
echo "lvoff_on_mv = $&lvoff_on_mv"

* static currents of vdd and vccd together
meas tran idd_high avg i(vddtoggle) from=1700n to=2100n > /dev/null
meas tran iccd_high avg i(vccdtoggle) from=1700n to=2100n > /dev/null
meas tran idd_low avg i(vddtoggle) from=3700n to=4100n > /dev/null
meas tran iccd_low avg i(vccdtoggle) from=3700n to=4100n > /dev/null
meas tran idd_slow avg i(vddtoggle) from=4.9u to=5.3u > /dev/null
meas tran iccd_slow avg i(vccdtoggle) from=4.9u to=5.3u > /dev/null
meas tran idd_both avg i(vddtoggle) from=5.9u to=6.3u > /dev/null
meas tran iccd_both avg i(vccdtoggle) from=5.9u to=6.3u > /dev/null
meas tran idd_hold avg i(vddtoggle) from=8.9u to=9.3u > /dev/null
meas tran iccd_hold avg i(vccdtoggle) from=8.9u to=9.3u > /dev/null
let idd_high_na = -idd_high*1e9
let iccd_high_na = -iccd_high*1e9
let idd_low_na = -idd_low*1e9
let iccd_low_na = -iccd_low*1e9
echo "idd_high_na = $&idd_high_na"
echo "iccd_high_na = $&iccd_high_na"
echo "idd_low_na = $&idd_low_na"
echo "iccd_low_na = $&iccd_low_na"
let static_on = -min(min(idd_high + iccd_high, idd_low + iccd_low), idd_slow + iccd_slow)
let static_on = max(static_on, -min(idd_both + iccd_both, idd_hold + iccd_hold))
set static_on = "$&static_on"

* STATE WITHOUT VCCD
* Both instances are judged over the last 100 us.
tran 10n 300u 0 0.2u
meas tran off_rsth min v(rsth_ramp) from=200u to=300u > /dev/null
meas tran off_rsthb max v(rsthb_ramp) from=200u to=300u > /dev/null
meas tran off_run min v(run_ramp) from=200u to=300u > /dev/null
meas tran off_cut max v(cut_ramp) from=200u to=300u > /dev/null
meas tran off_cutb min v(cutb_ramp) from=200u to=300u > /dev/null
meas tran lost_rsth min v(rsth_drop) from=200u to=300u > /dev/null
meas tran lost_rsthb max v(rsthb_drop) from=200u to=300u > /dev/null
meas tran lost_run min v(run_drop) from=200u to=300u > /dev/null
meas tran lost_cut max v(cut_drop) from=200u to=300u > /dev/null
meas tran lost_cutb min v(cutb_drop) from=200u to=300u > /dev/null
meas tran held_rsth find v(rsth_drop) at=140u > /dev/null
meas tran held_run find v(run_drop) at=140u > /dev/null
meas tran held_cut find v(cut_drop) at=140u > /dev/null
echo "off_rsth_v = $&off_rsth"
echo "off_rsthb_v = $&off_rsthb"
echo "off_run_v = $&off_run"
echo "off_cut_v = $&off_cut"
echo "off_cutb_v = $&off_cutb"
echo "lost_rsth_v = $&lost_rsth"
echo "lost_rsthb_v = $&lost_rsthb"
echo "lost_run_v = $&lost_run"
echo "lost_cut_v = $&lost_cut"
echo "lost_cutb_v = $&lost_cutb"
echo "held_rsth_v = $&held_rsth"
echo "held_run_v = $&held_run"
echo "held_cut_v = $&held_cut"
let off_high_least = min(min(off_rsth, min(off_run, off_cutb)), min(lost_rsth, min(lost_run, lost_cutb)))
let off_low_most = max(max(off_rsthb, off_cut), max(lost_rsthb, lost_cut))
let off_state_pct = 100*min(off_high_least/supply, 1 - off_low_most/supply)
echo "off_state_pct = $&off_state_pct"

meas tran lvoff_ramp min v(xramp.lvoff) from=200u to=300u > /dev/null
meas tran lvoff_drop min v(xdrop.lvoff) from=200u to=300u > /dev/null
let lvoff_off_pct = 100*min(lvoff_ramp, lvoff_drop)/supply
echo "lvoff_off_pct = $&lvoff_off_pct"

meas tran idd_ramp avg i(vddramp) from=250u to=300u > /dev/null
meas tran iccd_ramp avg i(vccdramp) from=250u to=300u > /dev/null
let static_off = -(idd_ramp + iccd_ramp)
let static_ua = max($static_on, static_off)*1e6
echo "static_ua = $&static_ua"

* SWITCH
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
