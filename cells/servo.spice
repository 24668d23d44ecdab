* INTEGRATOR
.subckt servo_integrator vdd vss inp inn cd run ib_sv

* bias diode
xbias_a ib_sv ib_sv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA unit, moderate inversion
xbias_b ib_sv ib_sv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit of the diode

* tail
xtail tail ib_sv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/30 of a unit, 0.33 uA

* hold
* hold opens a transmission gate between the OTA's output and cd, and the OTA keeps its bias. Cutting
* the tail instead let the tail and the pair's p-well float up to about 0.15 V below the inputs, and
* the sense device then pulled cd toward them at up to 30 mV/ms at 85 C.
xhold_n ota run cd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for its charge on cd
xhold_p ota runb cd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes cd near the top of its range
xrunb_n runb run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter, drives two small gates
xrunb_p runb run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* The pair sits in an isolated p-well tied to the tail. With its bulk on vss, the body effect
* of the moving sources made gm sag by 4.8% at sense = vref - 0.27 V (ss_cold).
xin_ref mirror inp source_ref tail sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ WL 160 for 1 mV Pelgrom
xin_sense ota inn source_sense tail sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xin_ref

* pair degeneration
xdeg_ref_a source_ref deg_ref vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xdeg_ref_b deg_ref tail vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 2 Mohm, 0.33 V drop
xdeg_sense_a source_sense deg_sense vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xdeg_sense_b deg_sense tail vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 2 Mohm, 0.33 V drop

* degenerated load
xload_diode mirror mirror load_diode vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ WL 96, L 8 for ro
xload_out ota mirror load_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xload_diode
xload_diode_a vdd load_diode_b vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xload_diode_b load_diode_b load_diode_c vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xload_diode_c load_diode_c load_diode vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 3 Mohm, 0.5 V drop for ro and offset
xload_out_a vdd load_out_b vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xload_out_b load_out_b load_out_c vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xload_out_c load_out_c load_out vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 3 Mohm, 0.5 V drop for ro and offset

* integrating capacitor
* Cd returns to vdd, so supply ripple leaves the gate-source voltage of the trim source unchanged.
* Twelve plates stay on cd, and one column of four sits on the trim gate behind the cut switch.
* While the switch is closed the integrator sees all sixteen, 23 pF.
xcd_01 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_02 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_03 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_04 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_05 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_06 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_07 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_08 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_09 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_10 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_11 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xcd_12 cd vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
.ends servo_integrator

* SERVO
.subckt servo vdd vss out vref trim rsth rsthb run cut cutb ib_sv

* sense divider
xdiv_out_a out div_a vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit, k = 2/6
xdiv_out_b div_a div_b vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xdiv_out_c div_b div_c vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xdiv_out_d div_c sense vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xdiv_ref_a sense div_d vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit
xdiv_ref_b div_d vref vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit

* output damper
* The closed servo is an inductance at out, which resonates with the output capacitance at 80 to
* 170 kHz over the corners. The OTA's mirror pole lies near 120 kHz, and the loop's excess phase
* there makes the servo's loss negative, so with out open nothing damps the tank. The damper adds
* about 0.6 uS at 100 kHz, 0.11 uS at 30 kHz and 0.015 uS at 10 kHz. run opens it in hold, where
* there is no tank, so the held output resistance keeps its value.
xdamp_c1 out damp sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ two plates, 1.9 pF, corner near 85 kHz with 1 Mohm
xdamp_c2 out damp sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ drawn as two to fit beside xcouple
xdamp_r damp damp_switch vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm unit, 1 uS above the corner
xdamp_s damp_switch run vref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on vref, so the floating plate swings around vref in hold and never forward-biases the drain

* reference input
* The reference input is fed through the Thevenin resistance of the divider, so both inputs
* see the same RC and an AC test at vref reads the true loop gain.
xbalance vref reference vss sky130_fd_pr__res_high_po w=0.35 l=1337 $ 4 Mohm in parallel with 2 Mohm

* integrator
xintegrator vdd vss reference sense cd run ib_sv servo_integrator

* gain cut
* With cut high the trim gate leaves cd and follows it only through xcouple, 0.15 of its moves,
* so the loop gain falls by five. The trim current keeps its value at the cut, and the slower loop
* then removes whatever ripple that value held. The share sets the slow loop's reach: at 0.07 cd
* had to move 1.5 V to undo the cut's frozen ripple or a recharge of the blocking capacitor, and
* ran into its rails in a mismatch sample and at 3.0 V, 85 C. At 0.13 it still came within 0.16 V
* of the top of the OTA's range in one mismatch sample at 3.0 V, 85 C.
xcut_n gate cutb cd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for charge injection
xcut_p gate cut cd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cancels part of the n charge
xcouple gate cd sky130_fd_pr__cap_mim_m3_1 w=15 l=36 $ 1.10 pF against 6.1 pF of gate plates and gates
xgate_01 gate vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ four of the sixteen Cd plates
xgate_02 gate vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xgate_03 gate vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF
xgate_04 gate vdd sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF

* trim source
* Each trim unit and the replica sit in their own n-well tied to their source. The body effect
* would otherwise push Cd below the pair's saturation at +25 uA and ss_cold.
xtrim_a trim gate trim_source_a trim_source_a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA unit, near weak inversion for low Vsg
xtrim_b trim gate trim_source_b trim_source_b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA unit
xtrim_c trim gate trim_source_c trim_source_c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA unit
xtrim_resistor_a vdd trim_source_a vss sky130_fd_pr__res_high_po w=1.41 l=117 $ 27 kohm sets gm5 near 85 uS
xtrim_resistor_b vdd trim_source_b vss sky130_fd_pr__res_high_po w=1.41 l=117 $ 27 kohm
xtrim_resistor_c vdd trim_source_c vss sky130_fd_pr__res_high_po w=1.41 l=117 $ 27 kohm

* nominal sink
xsink_a trim ib_sv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode
xsink_b trim ib_sv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode
xsink_c trim ib_sv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the bias diode

* preset replica
xreplica preset preset replica_source replica_source sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one trim unit
xreplica_resistor vdd replica_source vss sky130_fd_pr__res_high_po w=1.41 l=117 $ one trim unit
xreplica_sink preset ib_sv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one diode unit, 10 uA

* preset switch
xpreset_p cd rsthb preset vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for charge injection
xpreset_n cd rsth preset vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancels part of the p charge
xgate_preset_p gate rsthb preset vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ presets the trim gate whatever cut is
xgate_preset_n gate rsth preset vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends servo
