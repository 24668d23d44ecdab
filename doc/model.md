# Verilog-A model

model/bedeit.va describes the driver by its equations, with the ports of the top cell (vdd, vccd, vss, vinp, vinn, vref, rst, out). It is compiled by OpenVAF (`make model`) and uses ddt only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay without error but gives wrong results. model/bedeit.spice wraps it in a subcircuit named bedeit, so every driver bench runs on it unchanged.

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

The output node has the conductance 1/rout with second and third-order terms r2 and r3, a capacitance cout, and a series branch rb-cb, which stands for the cascode sources seen through their gate capacitance. The branch moves the capacitance from 0.84 pF at 1 MHz to 0.70 pF at 10 MHz and adds conductance at 10 MHz.

The servo integrates out - vref through one excess pole fx (the divider, the integrator's pair and the trim path):

    cint dvcd/dt = -ios tanh(gs (xs - vos)/ios) - vcd/rint,   xs + (1/(2 pi fx)) dxs/dt = out - vref

where vcd is the Cd voltage counted from its preset, gs the integrator's current per volt at out (the divider's k included), rint the leak and vos the output level at which the integrator gives no current. Beyond its swing (vcd_low, vcd_high) Cd is held by rswing. The trim current at the output is gtrim vcd, limited to itrim. The loop gain above the tissue zero is then K Rtissue/s with K = gs gtrim/cint, which the model bench prints as fc = K Rtissue/(2 pi).

The reset is a smooth switch on = (1 - tanh((rst - vccd/2)/vrst))/2. While rst is high both halves are off, the clamp ron ties out to vref, and rpreset ties Cd to its preset. The supply currents are idd_on with rst low and idd_reset with rst high.

## Fit

The command bench model (bedeit/model_fit.py) lists the five leaf blocks in `cell`, so signoff hands it the extracted leaves and the corner's models through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It runs four decks from model/fit on them:

| Deck | Blocks | Parameters |
|---|---|---|
| clamp.sp | clamp in reset, 10 uA forced into out | ron |
| servo.sp | bias and three servo copies: in reset, open loop with Cd held at the preset, open loop with Cd free | preset, rpreset, gs, vos, ios, cint, rint, vcd_low, vcd_high, the integrator's phase lag |
| path.sp | the whole driver with the PMOS half metered at po, out held at vref and Cd at its preset | gp, gn, b2, b3 (cubic fit over 1.2 times the input for 1 mApp), fpp, fpn (phase at 10 MHz), ip0, iimb, rout, r2, r3, cout, cb, rb, vkp, vkn, gtrim, itrim, the trim path's phase lag, idd_on, idd_reset |
| tran.sp | the same with 600 ohm to vref, 10 MHz at the input for 1 mApp | q2, q3 of each half, from the imaginary part of its second and third harmonic |

fx is the pole that gives the sum of the integrator's and the trim path's phase lag at 100 kHz. The bench then compiles the model into its run folder, writes the card bedeit_fitted.lib there, and runs benches/drive.sp on the transistors and on the model. It prints the fitted parameters, the current of both and iout_error_pct for the locked row model (at most 3% at every corner), and fc_7k_hz for the project's row model_crossover (0.4 to 1.4 kHz, the plan's window for the servo crossover at 7 kohm).

## Agreement with the transistors

Results are filled in from the runs named below.
