servo integrator OTA: gm, output resistance, linearity and input range

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
rref half reference 50
vsense sense_source 0 {vdd/2} ac 1
rsense sense_source sense 50
iib_ota vdd ib_ota 20u
iib_servo vdd ib_servo 20u

* OTA UNDER TEST
* run on vdd: the hold gate is closed, as while the servo runs.
xota vdd 0 reference sense output vdd ib_ota servo_integrator
vout output 0 {vdd/2} ac 0

* GATE PLATES
* While the servo runs, the closed cut switch joins the servo's four gate plates to cd, so the
* integrator works into all sixteen plates. The integrator cell holds twelve.
xgate_01 output vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64
xgate_02 output vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64
xgate_03 output vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64
xgate_04 output vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64

* TRIM REFERENCE
* A whole servo gives the preset voltage and the Cd voltages at the ends of the trim range.
* Its Cd node is forced from here, with the preset switch open.
rref_servo half reference_servo 50
vrsth rsth_source 0 0
rrsth rsth_source rsth 50
vrsthb rsthb_source 0 {vdd}
rrsthb rsthb_source rsthb 50
xservo vdd 0 reference_servo reference_servo trim rsth rsthb servo_run servo_cut servo_cutb ib_servo servo
vtrim trim 0 1.3
vcd xservo.cd 0 {vdd/2}

* INTEGRATOR RUNNING, GAIN CUT OPEN
vservo_run servo_run 0 {vdd}
vservo_cut servo_cut 0 0
vservo_cutb servo_cutb 0 {vdd}

.control
save half vdd xservo.preset xservo.cd vtrim#branch vout#branch @m.xota.xin_ref.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xin_ref.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xota.xin_sense.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xin_sense.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xota.xtail.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xtail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xota.xload_out.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xload_out.msky130_fd_pr__pfet_g5v0d10v5[vdsat]

* PRESET AND TRIM ENDS
op
let preset_v = v(xservo.preset)
let low = v(half)-0.27
let high = v(half)+0.27
let vdd_v = v(vdd)
set preset = $&preset_v
set low = $&low
set high = $&high
print preset_v
dc vcd 0.5 $&vdd_v 0.002
let injected = i(vtrim)
meas dc cd_sink_v find v(xservo.cd) when injected=25e-6
meas dc cd_source_v find v(xservo.cd) when injected=-25e-6
print cd_sink_v cd_source_v
set cd_sink = $&cd_sink_v
set cd_source = $&cd_source_v

* SMALL SIGNAL AT THE PRESET
alter vout dc=$preset
op
set output_current = $&i(vout)
ac dec 10 1 1e6
let gm = mag(i(vout))
meas ac gm_ota find gm at=10
set gm_ota = $&gm_ota
alter vsense ac=0
alter vout ac=1
ac dec 10 1 1e6
let conductance = -real(i(vout))
let capacitance = -imag(i(vout))/(2*pi*frequency)
meas ac output_conductance find conductance at=1
meas ac cd_value find capacitance at=1e3
let gm_ota = $gm_ota
let gm_ota_us = 1e6*gm_ota
let offset_mv = 1e3*$output_current/gm_ota
let ro_mohm = 1e-6/output_conductance
let cd_pf = 1e12*cd_value
let ro_cd_ms = 1e3*cd_value/output_conductance
let gain_db = 20*log10(gm_ota/output_conductance)
print gm_ota_us ro_mohm gain_db cd_pf ro_cd_ms offset_mv

* LARGE SIGNAL OVER VREF +/- 0.27 V
set worst_gm = 0
set pair_margin = 10
set tail_margin = 10
set load_margin = 10
foreach held $preset $cd_sink $cd_source
  alter vout dc=$held
  dc vsense $low $high 0.005
  let slope = -deriv(i(vout))
  let deviation = vecmax(abs(slope/slope[54]-1))
  let pair = vecmin(@m.xota.xin_sense.msky130_fd_pr__nfet_g5v0d10v5[vds]-@m.xota.xin_sense.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let pair_ref = vecmin(@m.xota.xin_ref.msky130_fd_pr__nfet_g5v0d10v5[vds]-@m.xota.xin_ref.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let tail = vecmin(@m.xota.xtail.msky130_fd_pr__nfet_g5v0d10v5[vds]-@m.xota.xtail.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let load = vecmin(abs(@m.xota.xload_out.msky130_fd_pr__pfet_g5v0d10v5[vds])-abs(@m.xota.xload_out.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  if deviation > $worst_gm
    set worst_gm = $&deviation
  end
  if pair_ref < pair
    let pair = pair_ref
  end
  if pair < $pair_margin
    set pair_margin = $&pair
  end
  if tail < $tail_margin
    set tail_margin = $&tail
  end
  if load < $load_margin
    set load_margin = $&load
  end
end
let gm_deviation_pct = 100*$worst_gm
let pair_margin_mv = 1e3*$pair_margin
let tail_margin_mv = 1e3*$tail_margin
let load_margin_mv = 1e3*$load_margin
print gm_deviation_pct pair_margin_mv tail_margin_mv load_margin_mv
.endc
.end
