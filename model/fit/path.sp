bedeit model fit: signal path, output node and trim source
.include @HEADER@
.include @NETLIST@
.param input_cm=@INPUT_CM@ vcd_preset=@PRESET@ span=@SPAN@

* SUPPLIES, REFERENCE AND RESET
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Vrst rst_src 0 0
Rrst rst_src rst 50

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vdiff diff 0 dc 0 ac 1
Einp inp_src cm diff 0 0.5
Einn cm inn_src diff 0 0.5
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* DRIVER WITH THE PMOS HALF METERED AND THE LOOP OPEN
* out is held at vref and Cd at its preset, so the servo neither integrates nor trims.
Xbias vdd 0 ib_in ib_out ib_sv bias
Xinput vdd 0 vinp vinn vbp po_meter pbo ib_in input_stage
Vpo po_meter po 0
Xoutput vdd 0 vbp po pbo trim rsth rsthb out ib_out output_stage
Xservo vdd 0 out vref trim rsth rsthb servo_run servo_cut servo_cutb ib_sv servo
Rhold 0 hold 50
Rslow 0 slow 50
Xclamp vdd vccd 0 rst hold slow out vref rsth rsthb run cut cutb clamp
Vcd xservo.cd 0 {vcd_preset} ac 0
Vout out 0 {vdd/2} ac 0

.csparam span={span}
.csparam supply={vdd}
.csparam logic_supply={vccd}

* INTEGRATOR RUNNING, GAIN CUT OPEN
vservo_run servo_run 0 {vdd}
vservo_cut servo_cut 0 0
vservo_cutb servo_cutb 0 {vdd}

.control
save i(vout) i(vpo) i(vdd) i(vccd) i(vcd)

* QUIESCENT
op
let iout_ua = 1e6*i(vout)
let ipo_ua = 1e6*i(vpo)
let idd_ua = -1e6*i(vdd)
let iccd_ua = -1e6*i(vccd)
echo "iout0_ua = $&iout_ua"
echo "ipo0_ua = $&ipo_ua"
echo "idd_on_ua = $&idd_ua"
echo "iccd_ua = $&iccd_ua"

* TRANSFER
dc vdiff -$&span $&span 2m
wrdata transfer.dat i(vout) i(vpo)

* SIGNAL PATH RESPONSE
ac dec 20 1e3 1e9
wrdata path_ac.dat i(vout) i(vpo)

* OUTPUT ADMITTANCE
alter vdiff ac=0
alter vout ac=1
ac dec 20 1e2 1e8
wrdata out_ac.dat i(vout)

* TRIM PATH RESPONSE
alter vout ac=0
alter vcd ac=1
ac dec 10 1e3 1e7
wrdata trim_ac.dat i(vout)
alter vcd ac=0

* OUTPUT RANGE
dc vout 0 $&supply 10m
wrdata range.dat i(vout) i(vpo)

* TRIM SOURCE
dc vcd 0.3 $&supply 5m
wrdata trim.dat i(vout)

* RESET
alter vrst dc=$&logic_supply
op
let idd_reset_ua = -1e6*i(vdd)
echo "idd_reset_ua = $&idd_reset_ua"
.endc
.end
