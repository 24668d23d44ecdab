clamp level shifters, switch, static currents and the state without vccd
.include ../../cells/clamp.spice

* MODE PIN TIMES
* rst is high up to 2.2 us, from 8.4 to 9.4 us and from 13.4 to 14.9 us. It starts high because
* the gain cut latch has two stable states with rst, slow and hold low. cut must rise with slow or
* hold and fall only with rst, so slow and hold fall one at a time at 6.4 and 7.4 us and together
* at 12.4 us with rst low, and hold rises at 13.9 us while rst is high.
.param edge=2n
.param slow_up=4.4u hold_up=5.4u hold_down=6.4u slow_down=7.4u rst_up2=8.4u rst_down2=9.4u
.param hold_up2=10.4u slow_up2=11.4u drop=12.4u rst_up3=13.4u hold_up3=13.9u rst_down3=14.9u
.param hold_down3=15.9u

* RESET AND MODE PINS TOGGLED
Vddtoggle vdd_toggle 0 {vdd}
Vccdtoggle vccd_toggle 0 {vccd}
Vrst rst_source 0 PWL(0 {vccd} 2200n {vccd} 2202n 0 {rst_up2} 0 {rst_up2+edge} {vccd}
+ {rst_down2} {vccd} {rst_down2+edge} 0 {rst_up3} 0 {rst_up3+edge} {vccd} {rst_down3} {vccd}
+ {rst_down3+edge} 0)
Rrst rst_source rst_toggle 50
Vhold hold_source 0 PWL(0 0 {hold_up} 0 {hold_up+edge} {vccd} {hold_down} {vccd} {hold_down+edge} 0
+ {hold_up2} 0 {hold_up2+edge} {vccd} {drop} {vccd} {drop+edge} 0
+ {hold_up3} 0 {hold_up3+edge} {vccd} {hold_down3} {vccd} {hold_down3+edge} 0)
Rhold hold_source hold_toggle 50
Vslow slow_source 0 PWL(0 0 {slow_up} 0 {slow_up+edge} {vccd} {slow_down} {vccd} {slow_down+edge} 0
+ {slow_up2} 0 {slow_up2+edge} {vccd} {drop} {vccd} {drop+edge} 0)
Rslow slow_source slow_toggle 50
Vreftoggle vref_source_toggle 0 {vdd/2}
Rreftoggle vref_source_toggle vref_toggle 50
Rbleed out_toggle vref_toggle 1meg $ keeps out defined while the switch is off
XTOGGLE vdd_toggle vccd_toggle 0 rst_toggle hold_toggle slow_toggle out_toggle vref_toggle rsth_toggle rsthb_toggle run_toggle cut_toggle cutb_toggle clamp
Cgatetoggle rsth_toggle 0 100f $ gates in the output stage and servo
Cgatebtoggle rsthb_toggle 0 100f $ gates in the output stage and servo
Cwiretoggle rsth_toggle 0 40f $ wire estimate across the driver
Cwirebtoggle rsthb_toggle 0 40f $ wire estimate across the driver
Cruntoggle run_toggle 0 50f $ servo hold gate, its inverter, the damper switch and wire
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

* VCCD RETURNING WITH VDD UP
* rst and slow rise with vccd, as a driver on vccd would, so the latch sees its set input from
* the start and only reset may win. The second instance keeps every logic input low.
Vccdreturn vccd_return 0 PWL(0 0 20u 0 30u {vccd})
Rrstreturn vccd_return rst_return 50
Rholdreturn 0 hold_return 50
Rslowreturn vccd_return slow_return 50
Vrefreturn vref_source_return 0 {vdd/2}
Rrefreturn vref_source_return vref_return 50
Rbleedreturn out_return vref_return 1meg
XRETURN vdd_on vccd_return 0 rst_return hold_return slow_return out_return vref_return rsth_return rsthb_return run_return cut_return cutb_return clamp
Creturn1 rsth_return 0 140f
Creturn2 rsthb_return 0 140f
Creturn3 run_return 0 50f
Creturn4 cut_return 0 50f
Creturn5 cutb_return 0 50f
Rrstfree 0 rst_free 50
Rholdfree 0 hold_free 50
Rslowfree 0 slow_free 50
Rbleedfree out_free vref_return 1meg
XFREE vdd_on vccd_return 0 rst_free hold_free slow_free out_free vref_return rsth_free rsthb_free run_free cut_free cutb_free clamp
Cfree1 rsth_free 0 140f
Cfree2 rsthb_free 0 140f
Cfree3 run_free 0 50f
Cfree4 cut_free 0 50f
Cfree5 cutb_free 0 50f

.csparam supply={vdd}
.csparam logic_supply={vccd}

.control
* SHIFTERS WITH VCCD UP
* Steps of at most 0.5 ns keep the delays within about 5% of a 0.1 ns run.
tran 0.1n 16.9u 0 0.5n
let half_vccd = logic_supply/2
let half_vdd = supply/2
meas tran delay_rise trig v(rst_toggle) val=half_vccd rise=1 targ v(rsth_toggle) val=half_vdd rise=1 > /dev/null
meas tran delay_fall trig v(rst_toggle) val=half_vccd fall=1 targ v(rsth_toggle) val=half_vdd fall=1 > /dev/null
meas tran run_fall trig v(hold_toggle) val=half_vccd rise=1 targ v(run_toggle) val=half_vdd fall=1 > /dev/null
meas tran run_rise trig v(hold_toggle) val=half_vccd fall=1 targ v(run_toggle) val=half_vdd rise=1 > /dev/null
meas tran cut_rise trig v(slow_toggle) val=half_vccd rise=1 targ v(cut_toggle) val=half_vdd rise=1 > /dev/null
meas tran cut_fall trig v(rst_toggle) val=half_vccd rise=1 targ v(cut_toggle) val=half_vdd fall=1 > /dev/null
meas tran cutb_fall trig v(slow_toggle) val=half_vccd rise=1 targ v(cutb_toggle) val=half_vdd fall=1 > /dev/null
meas tran cutb_rise trig v(rst_toggle) val=half_vccd rise=1 targ v(cutb_toggle) val=half_vdd rise=1 > /dev/null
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
meas tran run_high_b find v(run_toggle) at=16.8u > /dev/null
meas tran run_low_a find v(run_toggle) at=6.3u > /dev/null
meas tran run_low_b find v(run_toggle) at=12.3u > /dev/null
meas tran cut_high_a find v(cut_toggle) at=8.3u > /dev/null
meas tran cut_high_b find v(cut_toggle) at=13.3u > /dev/null
meas tran cut_high_c find v(cut_toggle) at=16.8u > /dev/null
meas tran cut_low_a find v(cut_toggle) at=4.3u > /dev/null
meas tran cut_low_b find v(cut_toggle) at=10.3u > /dev/null
meas tran cut_low_c find v(cut_toggle) at=14.8u > /dev/null
meas tran cutb_high_a find v(cutb_toggle) at=4.3u > /dev/null
meas tran cutb_high_b find v(cutb_toggle) at=10.3u > /dev/null
meas tran cutb_high_c find v(cutb_toggle) at=14.8u > /dev/null
meas tran cutb_low_a find v(cutb_toggle) at=8.3u > /dev/null
meas tran cutb_low_b find v(cutb_toggle) at=13.3u > /dev/null
meas tran cutb_low_c find v(cutb_toggle) at=16.8u > /dev/null
meas tran rsth_low find v(rsth_toggle) at=4.1u > /dev/null
meas tran rsthb_low find v(rsthb_toggle) at=2.1u > /dev/null
let run_high_v = min(run_high_a, run_high_b)
let run_low_v = max(run_low_a, run_low_b)
let cut_high_v = min(cut_high_a, min(cut_high_b, cut_high_c))
let cut_low_v = max(cut_low_a, max(cut_low_b, cut_low_c))
let cutb_high_v = min(cutb_high_a, min(cutb_high_b, cutb_high_c))
let cutb_low_v = max(cutb_low_a, max(cutb_low_b, cutb_low_c))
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

* crossings of vdd/2 beyond the 26 edges that the inputs call for
let edges = 0
foreach node rsth_toggle rsthb_toggle run_toggle cut_toggle cutb_toggle
  let above = v($node) gt half_vdd
  let points = length(above)
  let steps = abs(above[1,points-1] - above[0,points-2])
  let edges = edges + mean(steps)*length(steps)
end
let extra_edges = floor(edges + 0.5) - 26
echo "extra_edges = $&extra_edges"

* largest move of an output while only other inputs change
let cut_sag = supply - v(cut_toggle)
let run_sag = supply - v(run_toggle)
let rsth_sag = supply - v(rsth_toggle)
let rsthb_sag = supply - v(rsthb_toggle)
let cutb_sag = supply - v(cutb_toggle)
meas tran glitch_cut_a max cut_sag from=4.6u to=8.35u > /dev/null
meas tran glitch_cut_b max cut_sag from=10.6u to=13.35u > /dev/null
meas tran glitch_cut_c max cut_sag from=15.1u to=16.9u > /dev/null
meas tran glitch_cut_d max v(cut_toggle) from=0.1u to=4.35u > /dev/null
meas tran glitch_cut_e max v(cut_toggle) from=8.6u to=10.35u > /dev/null
meas tran glitch_cut_f max v(cut_toggle) from=13.6u to=14.85u > /dev/null
meas tran glitch_cutb_a max v(cutb_toggle) from=4.6u to=8.35u > /dev/null
meas tran glitch_cutb_b max v(cutb_toggle) from=10.6u to=13.35u > /dev/null
meas tran glitch_cutb_c max v(cutb_toggle) from=15.1u to=16.9u > /dev/null
meas tran glitch_cutb_d max cutb_sag from=0.1u to=4.35u > /dev/null
meas tran glitch_cutb_e max cutb_sag from=8.6u to=10.35u > /dev/null
meas tran glitch_cutb_f max cutb_sag from=13.6u to=14.85u > /dev/null
meas tran glitch_run_a max run_sag from=0.1u to=5.35u > /dev/null
meas tran glitch_run_b max run_sag from=6.6u to=10.35u > /dev/null
meas tran glitch_run_c max run_sag from=12.6u to=13.85u > /dev/null
meas tran glitch_run_d max run_sag from=16.1u to=16.9u > /dev/null
meas tran glitch_run_e max v(run_toggle) from=10.6u to=12.35u > /dev/null
meas tran glitch_run_f max v(run_toggle) from=14.1u to=15.85u > /dev/null
meas tran glitch_rsth_a max v(rsth_toggle) from=2.4u to=8.35u > /dev/null
meas tran glitch_rsth_b max v(rsth_toggle) from=9.6u to=13.35u > /dev/null
meas tran glitch_rsth_c max v(rsth_toggle) from=15.1u to=16.9u > /dev/null
meas tran glitch_rsth_d max rsth_sag from=13.6u to=14.85u > /dev/null
meas tran glitch_rsthb_a max rsthb_sag from=2.4u to=8.35u > /dev/null
meas tran glitch_rsthb_b max rsthb_sag from=9.6u to=13.35u > /dev/null
meas tran glitch_rsthb_c max rsthb_sag from=15.1u to=16.9u > /dev/null
meas tran glitch_rsthb_d max v(rsthb_toggle) from=13.6u to=14.85u > /dev/null
let glitch_cut = max(max(glitch_cut_a, max(glitch_cut_b, glitch_cut_c)), max(glitch_cut_d, max(glitch_cut_e, glitch_cut_f)))
let glitch_cutb = max(max(glitch_cutb_a, max(glitch_cutb_b, glitch_cutb_c)), max(glitch_cutb_d, max(glitch_cutb_e, glitch_cutb_f)))
let glitch_run = max(max(glitch_run_a, max(glitch_run_b, glitch_run_c)), max(glitch_run_d, max(glitch_run_e, glitch_run_f)))
let glitch_rsth = max(max(glitch_rsth_a, glitch_rsth_b), max(glitch_rsth_c, glitch_rsth_d))
let glitch_rsthb = max(max(glitch_rsthb_a, glitch_rsthb_b), max(glitch_rsthb_c, glitch_rsthb_d))
let glitch_mv = max(max(glitch_cut, glitch_cutb), max(glitch_run, max(glitch_rsth, glitch_rsthb)))*1000
echo "glitch_mv = $&glitch_mv"

meas tran lvoff_on max v(xtoggle.lvoff) from=0 to=16.9u > /dev/null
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
meas tran idd_latched avg i(vddtoggle) from=7.9u to=8.3u > /dev/null
meas tran iccd_latched avg i(vccdtoggle) from=7.9u to=8.3u > /dev/null
meas tran idd_hold avg i(vddtoggle) from=10.9u to=11.3u > /dev/null
meas tran iccd_hold avg i(vccdtoggle) from=10.9u to=11.3u > /dev/null
meas tran idd_reset_hold avg i(vddtoggle) from=14.4u to=14.8u > /dev/null
meas tran iccd_reset_hold avg i(vccdtoggle) from=14.4u to=14.8u > /dev/null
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
let static_on = max(static_on, -min(idd_latched + iccd_latched, idd_reset_hold + iccd_reset_hold))
set static_on = "$&static_on"

* STATE WITHOUT VCCD
* The ramp and drop instances are judged over the last 100 us, the returning ones over the whole run.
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
meas tran return_rsth min v(rsth_return) from=0 to=300u > /dev/null
meas tran return_rsthb max v(rsthb_return) from=0 to=300u > /dev/null
meas tran return_run min v(run_return) from=0 to=300u > /dev/null
meas tran return_cut max v(cut_return) from=0 to=300u > /dev/null
meas tran return_cutb min v(cutb_return) from=0 to=300u > /dev/null
meas tran free_cut max v(cut_free) from=0 to=300u > /dev/null
meas tran free_cutb min v(cutb_free) from=0 to=300u > /dev/null
echo "return_rsth_v = $&return_rsth"
echo "return_rsthb_v = $&return_rsthb"
echo "return_run_v = $&return_run"
echo "return_cut_v = $&return_cut"
echo "return_cutb_v = $&return_cutb"
echo "free_cut_v = $&free_cut"
echo "free_cutb_v = $&free_cutb"
let off_high_least = min(min(off_rsth, min(off_run, off_cutb)), min(lost_rsth, min(lost_run, lost_cutb)))
let off_high_least = min(off_high_least, min(return_rsth, min(return_run, return_cutb)))
let off_low_most = max(max(off_rsthb, off_cut), max(lost_rsthb, lost_cut))
let off_low_most = max(off_low_most, max(return_rsthb, return_cut))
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
