# Verilog-A model

model/bedeit.va describes the driver by its equations, with the ports of the top cell (vdd, vccd, vss, vinp, vinn, vref, rst, hold, slow, out). It is compiled by OpenVAF (`make model`) and uses ddt only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay without error but gives wrong results. model/bedeit.spice wraps it in a subcircuit named bedeit, so every driver bench runs on it unchanged.

The model is not a design view. Each corner gets its own parameters, fitted from the blocks at that corner, and the long records below run on those parameters.

## Equations

With x = vinp - vinn, each output half is a transconductance with static and charge-like distortion, followed by its own pole:

    u = x + b2 x^2 + b3 x^3 + d/dt(q2 x^2 + q3 x^3)
    y + (1/(2 pi fp)) dy/dt = u
    i_half = g y

The PMOS half (gp, b2p, ..., fpp) and the NMOS half (gn, ..., fpn) have their own terms. Their even orders cancel only while the two halves move together, and the NMOS half's extra mirror pole (79 MHz against 128 MHz at tt) undoes that at 10 MHz, as in the transistors. Each half carries its quiescent current ip0 and loses it near its rail:

    i_pmos = tanh((vdd - out)/vkp) (ip0 + gp yp)
    i_nmos = tanh((out - vss)/vkn) (ip0 - iimb - gn yn - itrim tanh(gtrim vcd/itrim))
    i_out = on (i_pmos - i_nmos)

so that the output current is gp yp + gn yn + iimb + trim inside the output range, and the halves clip as the cascodes leave saturation.

The output node has the conductance 1/rout with second and third-order terms r2 and r3, returned to the supplies about the output level of the fit (vlevel, vdd/2) as the cascodes are, a capacitance cout, and a series branch rb-cb, which stands for the cascode sources seen through their gate capacitance. The branch moves the capacitance from 0.84 pF at 1 MHz to 0.70 pF at 10 MHz and adds conductance at 10 MHz.

The servo integrates out - vref through one excess pole fx (the divider, the integrator's pair and the trim path):

    cint dvcd/dt = -ios tanh(gs (xs - vos)/ios) - vcd/rint,   xs + (1/(2 pi fx)) dxs/dt = out - vref

where vcd is the Cd voltage counted from its preset, gs the integrator's current per volt at out (the divider's k included), rint the leak and vos the output level at which the integrator gives no current. Beyond its swing (vcd_low, vcd_high) Cd is held by rswing. The trim current at the output is gtrim vcd, limited to itrim. The loop gain above the tissue zero is then K Rtissue/s with K = gs gtrim/cint, which the model bench prints as fc = K Rtissue/(2 pi).

hold and slow are smooth switches at vccd/2 like rst. While hold is high the integrator gives no current and vcd keeps its value. As in the clamp, the gain cut is a latch (node latch, settling in tlatch) that slow or hold sets and only rst clears, reset first. The trim current follows a gate node, which is tied to cd through a switch while the latch is clear and hold is low (closed = 1) and otherwise sees ccut_a to cd, ccut_b to ground and a leak gleak to its preset:

    ccut_a d(vcd - vgate)/dt + closed gcut (vcd - vgate) = ccut_b dvgate/dt + (1 - closed) gleak vgate

so with the cut open the gate moves by a = ccut_a/(ccut_a + ccut_b) of cd's moves, and the loop gain falls by a times cint over the capacitance that cd then sees. cint includes ccut_b, so with the cut closed the loop is the one above.

The reset is a smooth switch on = (1 - tanh((rst - vccd/2)/vrst))/2. While rst is high both halves are off, the clamp ron ties out to vref, and rpreset ties Cd to its preset. The supply currents are idd_on with rst low and idd_reset with rst high.

## Fit

The command bench model (bedeit/model_fit.py) lists the five leaf blocks in `cell`, so signoff hands it the extracted leaves and the corner's models through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It runs four decks from model/fit on them:

| Deck | Blocks | Parameters |
|---|---|---|
| clamp.sp | clamp in reset, 10 uA forced into out | ron |
| servo.sp | bias and three servo copies: in reset, open loop with Cd held at the preset, open loop with Cd free; then an AC sweep of cd with the cut open, read through the open copy's trim current | preset, rpreset, gs, vos, ios, cint, rint, vcd_low, vcd_high, the integrator's phase lag; a at 1 kHz, ccut_a, ccut_b, gleak |
| path.sp | the whole driver with the PMOS half metered at po, out held at vref and Cd at its preset | gp, gn, b2, b3 (cubic fit over 1.2 times the input for 1 mApp), fpp, fpn (phase at 10 MHz), ip0, iimb, rout, r2, r3, cout, cb, rb, vkp, vkn, gtrim, itrim, the trim path's phase lag, idd_on, idd_reset |
| tran.sp | the same with 600 ohm to vref, 10 MHz at the input for 1 mApp | q2, q3 of each half, from the imaginary part of its second and third harmonic |

fx is the pole that gives the sum of the integrator's and the trim path's phase lag at 100 kHz. The bench then compiles the model into its run folder, writes the card bedeit_fitted.lib there, and runs benches/drive.sp on the transistors and on the model. It prints the fitted parameters, the current of both and iout_error_pct for the locked row model (at most 3% at every corner), and fc_7k_hz for the project's row model_crossover (0.4 to 1.4 kHz, the plan's window for the servo crossover at 7 kohm).

## Agreement with the transistors

The row model compares the 1 MHz current of drive.sp on the model and on the transistors (the five leaves extracted) at each corner. From `signoff run signoff/bedeit.toml` on commit b77601c, at the five locked corners:

| Figure | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| iout_error_pct (row model, at most 3%) | 0.26 | 0.21 | 0.26 | 0.22 | 0.20 |
| fc_7k_hz (row model_crossover, 400 to 1400 Hz) | 850 | 570 | 609 | 1320 | 548 |

`make model-check` runs the other driver benches on both, each on the model fitted at the same corner. The table gives transistors / model, from `python3 -m bedeit.records check` at the five corners on commit b77601c (the model fitted on the extracted leaves, the transistor runs on the extracted leaves):

| Figure | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| 1 MHz current at the nominal input, mApp | 1.001 / 1.004 | 0.856 / 0.858 | 0.907 / 0.910 | 1.186 / 1.188 | 0.843 / 0.845 |
| THD at 1 MHz into 1 kohm, dB | -61.9 / -61.6 | -60.0 / -63.2 | -59.6 / -58.5 | -61.1 / -63.2 | -58.8 / -60.4 |
| 10 MHz current at the nominal input, mApp | 0.984 / 0.993 | 0.841 / 0.849 | 0.890 / 0.899 | 1.166 / 1.177 | 0.829 / 0.836 |
| THD at 10 MHz into 600 ohm, dB | -47.3 / -48.2 | -47.3 / -48.8 | -44.2 / -45.2 | -46.6 / -47.5 | -47.5 / -48.8 |
| \|Zout\| at 1 MHz, kohm | 179.7 / 180.9 | 177.0 / 176.4 | 184.2 / 184.7 | 181.0 / 182.4 | 173.5 / 172.8 |
| \|Zout\| at 10 MHz, kohm | 21.96 / 21.76 | 22.77 / 22.65 | 23.05 / 22.97 | 21.16 / 20.88 | 22.25 / 22.12 |
| peak of \|Zout\|, kohm | 986 / 991 | 762 / 672 | 1288 / 1283 | 1123 / 1164 | 772 / 695 |
| swing at 2% THD, 100 kHz into 7 kohm, Vpp | 2.063 / 2.164 | 1.501 / 1.527 | 2.039 / 2.136 | 2.541 / 2.611 | 1.518 / 1.553 |
| settling error 10 ms after reset, mV | 0.269 / 0.263 | 0.544 / 0.542 | 0.257 / 0.244 | 0.098 / 0.095 | 0.587 / 0.581 |
| DC level while driving 10 kHz into 600 ohm, mV | -2.45 / -2.37 | -2.85 / -2.76 | -1.02 / -0.91 | -2.29 / -2.23 | -2.89 / -2.79 |
| DC error, mV | 2.393 / 2.393 | 2.779 / 2.781 | 0.953 / 0.953 | 2.243 / 2.242 | 2.809 / 2.811 |
| phase margin at 600 ohm, deg | 76.11 / 76.09 | 70.28 / 70.16 | 71.16 / 71.08 | 81.33 / 81.31 | 69.30 / 69.23 |
| crossover at 7 kohm, Hz | 842 / 841 | 565 / 563 | 608 / 604 | 1305 / 1305 | 543 / 541 |
| 10 kHz error at 7 kohm, % | 0.12 / 0.17 | 0.003 / 0.23 | 0.009 / 0.26 | 0.50 / 0.16 | 0.017 / 0.24 |

The model follows the current, |Zout|, the settling and DC level and the servo's crossover and margin closely. Where it is weaker:
- The THD is fitted at 10 MHz into 600 ohm with the loop open, and lands within 1.5 dB of the transistors there. At 1 MHz it is within 3.2 dB, on either side.
- Each half's pole is read from its phase, so the model loses less amplitude at 10 MHz than the transistors (0.9% more current).
- The swing is 1.7 to 5% wide, because the tanh knees of the halves round the clipping less than the cascodes do.
- The 10 kHz error at 7 kohm comes from the real part of the loop gain, which one excess pole sets only roughly. The model reads 0.16 to 0.26% where the transistors read 0.003 to 0.50%, all under the 1% limit.
- The peak of |Zout| at ss_hot and fs_hot reads 10% low.
- The model has no noise, no supply rejection, no mismatch and no temperature: each corner is its own fit.

## Long records

These run on the model only, outside CI, each with the model fitted at its corner by the model bench in its own folder under build/records.

### THD against frequency

`make model-thd` (`python3 -m bedeit.records thd --corners tt ss_cold fs_hot`) sets the input for the target current by a first run at each point and takes THD of the load current over five periods after 20 periods (and at least 0.5 ms, 2 ms at 7 kohm, below 100 kHz) of settling. The curve at tt is plotted in the datasheet. The rows at 1 mApp into 7 kohm need 7 Vpp at out, beyond the output range, so they are run at 1 mApp as asked and again at the 1.2 Vpp of the swing row (0.171 mApp).

| Load, current | Corner | 10 kHz | 100 kHz | 1 MHz | 2 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|
| 600 ohm, 1 mApp | tt | -62.2 | -62.2 | -61.3 | -59.3 | -53.8 | -48.3 |
| | ss_cold | -59.3 | -59.2 | -58.3 | -56.3 | -50.8 | -45.3 |
| | fs_hot | -63.2 | -63.2 | -62.1 | -60.0 | -54.4 | -48.8 |
| 1 kohm, 1 mApp | tt | -62.7 | -62.5 | -61.6 | -59.6 | -53.9 | -48.3 |
| | ss_cold | -59.6 | -59.4 | -58.5 | -56.4 | -50.8 | -45.2 |
| | fs_hot | -61.1 | -61.0 | -60.3 | -58.9 | -54.2 | -49.0 |
| 7 kohm, 0.171 mApp (1.2 Vpp) | tt | -70.7 | -69.7 | -70.1 | -70.4 | -71.0 | -68.3 |
| | ss_cold | -73.6 | -74.9 | -74.5 | -74.3 | -71.8 | -65.9 |
| | fs_hot | -40.2 | -40.5 | -40.7 | -40.9 | -41.7 | -42.8 |
| 7 kohm, 1 mApp asked | tt | -10.1 (0.56 mApp) | -10.1 | -10.1 | -10.2 | -10.4 | -10.8 (0.56 mApp) |
| | ss_cold | -9.8 (0.52 mApp) | -9.8 | -9.9 | -9.9 | -10.1 | -10.5 (0.52 mApp) |
| | fs_hot | -10.3 (0.50 mApp) | -10.3 | -10.4 | -10.4 | -10.6 | -11.0 (0.50 mApp) |

THD is in dB, from build/records/thd_sweep_all.csv. Below 1% (-40 dB) from 10 kHz to 10 MHz holds at 600 ohm and 1 kohm at all three corners, with at least 5 dB to spare (ss_cold at 10 MHz). Into 7 kohm at 1.2 Vpp it holds at tt and ss_cold. At fs_hot (3.0 V, 85 C) it sits at -40.2 to -42.8 dB, just inside 1%, which agrees with the swing row there (1.52 Vpp at 2% THD on the transistors, 1.55 Vpp on the model). At 1 mApp into 7 kohm the output clips at 0.50 to 0.56 mApp, as the output range of vref +/- 0.8 V allows no more than about 0.23 mApp there.

### Frame of the sequencer

`make frame` (`python3 -m bedeit.records frame --corners tt`) runs the sequencer's RTL in Icarus inside ngspice (d_cosim, harness model/records/sequencer_cosim.sv with one input and one output vector) against the model fitted at tt, from power-up with the blocking capacitor empty, through the 0.5 s first reset and the nine slots of one frame (0.6205 s in all). The sequencer drives rst, slow and hold through 50 ohm. The input sine follows the frequency index, with its phase integrated from the frequency so that it never jumps. In-circuit integrators accumulate the in-phase and quadrature parts of the load current and the output level against vref, and each window's amplitude, phase and level come from their change over the window. A window fails when its current is under half the nominal one, differs by more than 1% from the last window of its slot, or its level is more than 50 mV from vref. Each slot then compares the two loads (frame_tt/loads.csv), as currents relative to each load's nominal current, because the two runs use different inputs.

The run below used `python3 -m bedeit.records frame --corners tt --schematic --jobs 2`, with the model fitted from the schematics at tt (the leaves' layouts of that commit lagged the new servo and clamp), both loads side by side in about 12 minutes.

| Load | Input | Out - vref at the end of the first reset | Windows | Failed | Output level over the windows |
|---|---|---|---|---|---|
| 600 ohm | nominal (0.5 Vpp) | 0.00 mV | 288 | 0 | -2.6 to -0.6 mV |
| 7 kohm | for 1.2 Vpp (0.086 Vpp) | -0.35 mV | 288 | 0 | -2.9 to +9.4 mV |

At 7 kohm the level rises in the windows because hold freezes a trim error of about 1.2 uA (1.21 uA on the transistors in a short run of the same sequence at tt).

| Frequency | 600 ohm, mApp | 600 ohm, deg | 7 kohm, mApp | 7 kohm, deg | Vector difference | Amplitude / phase difference | Spread over windows, % (600 / 7k) |
|---|---|---|---|---|---|---|---|
| 10 kHz | 1.0028 | -0.01 | 0.17024 | -0.02 | 0.97% | -0.97% / -0.02 deg | 0.017 / 0.018 |
| 20 kHz | 1.0030 | -0.01 | 0.17028 | -0.05 | 0.97% | -0.97% / -0.03 deg | 0.027 / 0.028 |
| 50 kHz | 1.0011 | 0.02 | 0.17001 | -0.05 | 0.94% | -0.94% / -0.07 deg | 0.043 / 0.039 |
| 100 kHz | 0.9936 | 0.40 | 0.16879 | 0.50 | 0.92% | -0.91% / 0.10 deg | 0.083 / 0.110 |
| 200 kHz | 0.9980 | 0.28 | 0.16944 | 0.11 | 1.01% | -0.97% / -0.17 deg | 0.032 / 0.048 |
| 500 kHz | 1.0018 | -0.17 | 0.17015 | -0.99 | 1.69% | -0.92% / -0.82 deg | 0.047 / 0.051 |
| 1 MHz | 1.0019 | -0.70 | 0.17009 | -2.24 | 2.85% | -0.97% / -1.54 deg | 0.094 / 0.090 |
| 2 MHz | 1.0014 | -1.47 | 0.16931 | -4.65 | 5.67% | -1.38% / -3.17 deg | 0.120 / 0.117 |
| 10 MHz | 0.9904 | -7.05 | 0.15551 | -20.10 | 23.3% | -8.41% / -13.05 deg | 0.154 / 0.143 |

With hold the 10 kHz current into 7 kohm lies within 0.97% in vector of its value into 600 ohm. In short runs of the same sequence at tt (release at 1 ms, slow at 6 ms, hold at 11 ms) the model and the transistors gave 8.02% and 8.01% with the servo running, 1.25% and 1.28% in slow, and 0.97% and 1.06% in hold. Above 500 kHz the difference grows because the output capacitance shares the current with 7 kohm. The window readings are integrals over the simulator's own time steps (at most 1 us), so they carry about 0.5% of error at 100 kHz, where a period holds the fewest steps. The sequencer's outputs reach the analog side 2 us after their clock edge (d_cosim's output delay), so every interval keeps its length.
