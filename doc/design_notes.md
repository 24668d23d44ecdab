# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulations at the corner named (`signoff sim`, kit models, estimated wire loads), unless an entry says otherwise.

## Input stage

- **Follower gain of 0.93.** With M1 at L = 0.5 um the Rx voltage was 0.233 V for 0.25 V of input at 1 MHz (tt). M1 carries a fixed current, but its Vsd moves by the input swing plus the swing of gpa, and at L = 0.5 um its gm ro is about 20. M1 went to L = 1 um, which brought the gain to 0.974.
- **THD of -40 dB at 1 MHz.** The third harmonic was 0.93% at tt. At the input peak M2 saw 0.42 V across it against a Vdsat of 0.35 V, so it left saturation and the mirror copied a different current than M2 carried. M1 was widened for a lower Vsg1 and M2 went to gm/ID 6 (W = 160 um), which gave -58 dB.
- **THD of -41.7 dB at ss_cold.** The same headroom problem returns at ss_cold, where |Vth| is 1.13 V. M1 was widened again to W = 400 um (gm/ID 10), which gave -47.7 dB there with ideal bias currents and -55 dB with the beta multiplier, whose current is lower at that corner.
- **Gain 3% low after the M1 change.** A lower Vsg1 raises the Vsd of M2 to about 0.6 V, while the output copy is held at 0.49 V by its cascode, so the PMOS ratio came out under 2. Rx was cut from 2.03 to 1.96 kohm to centre the typical current on 1 mApp.
- **Follower current under 250 uA at the cold corners.** The beta multiplier gives 14.7 uA at its lowest crossing, and a ratio of 16.5 left 245 uA in each follower. The sink ratio went to 17.5 (350 uA at tt).

## Output stage

- **Cascode gate switch that never conducted.** A series PMOS switch could not pass the 0.64 V cascode bias of the first cut with its gate at 0 V. Each output cascode now has its own bias generator, and the reset cut-off only pulls that gate to its rail. The diode branch keeps its own generators, so the trim node stays biased during reset.
- **Output impedance of 82 kohm at 1 MHz.** The bottom mirror devices sat 0.08 V above Vdsat (NMOS) and had an ro of 3 to 6 kohm, which limited the cascode to about 86 kohm at every frequency up to 1 MHz. The mirror devices now have 0.43 V (NMOS) and 0.49 V (PMOS) across them, and the cascodes went to L = 1 um, which gave 202 kohm at 1 MHz.

Note: the sizing script estimates the low-frequency output resistance (both halves in parallel, from the tables' gm/gds) at 217 to 322 kohm over the corners, under a budget of 500 kohm. The zout deck at tt, read at more frequencies by hand, gives |Zout| of 562 kohm at 100 kHz, where the servo's inductive part resonates with the output capacitance, so the output resistance at tt is at least 562 kohm and the estimate is pessimistic. The other corners were not read this way.

## Benches and simulator

- **Trailing comments broke the netlist.** A `*` after a device line is not a comment in ngspice, and signoff could not find the subcircuit. Trailing comments use `$`.
- **Operating point failed silently.** While the bias, servo and clamp were still behavioural stand-ins in a private configuration, Newton iteration failed at the operating point and ngspice fell back to a transient operating point. That left the 10 uF blocking capacitor uncharged (it read as about 1 ohm at DC) and out at 0.8 V instead of vref, with no error. Every bench with the blocking capacitor now stops with an error when the capacitor carries more than 1 uA at the operating point. The guard was seen to trip on those stand-ins. The transistor-level driver reaches its operating point without the fallback at the four corners, so no simulator option is set for it.
- **THD refused on the first THD and swing benches.** A maximum time step of 5 ns at 1 MHz (0.5 ns at 10 MHz, 50 ns at 100 kHz) is exactly the limit of period/(20 x harmonics) that the THD code accepts, and rounding put it just over. The benches now step at 4 ns, 0.4 ns and 40 ns.
- **Post hooks failed with a shell syntax error.** signoff runs a post command through bash, where an unquoted `i(vsense)` is a syntax error. Column names are quoted in the configuration.
- **A conditional netlist lost the kit's parameters.** The first imbalance deck chose between a resistor from vdd and one to ground with `.if`. With any `.if` block in the deck, ngspice reported every kit parameter as undefined (rrdl, cp1f and others) and stopped. The resistor's far end is now a bench rail at vdd or at 0 V, set by the sign of the imbalance.
- **A row parameter used only inside an expression was refused.** signoff stops when a deck never writes `{NAME}` for a parameter that a row sets, and `{first_reset + after_release}` does not count. Each row parameter now has its own `.csparam`, and the sum is formed in the control block.
- **Release into 7 kohm drove 0.34 mApp instead of 0.15 mApp at tt.** The short run that sets the input started at the nominal input, which asks for 7 Vpp at out into 7 kohm, so the measured current was clipped and the scaled input came out 2.3 times too large. The settle check refused the run because the current was not within 10% of its target. The short run now starts at the input for the target current.

## Servo

- **Resistors did not parse.** Instances of res_high_po named with an `R` prefix failed with "unknown parameter (vss)", because the kit's resistor is a subcircuit. Every resistor instance uses an `X` prefix.
- **Cd too low for +25 uA of trim at ss_cold.** With Ms5 as 20/2 pfets, bulk on vdd and 30 kohm, Cd had to fall to 0.8 V, under the pair's saturation limit of about 1.05 V, because Vsg reached 1.47 V (high |Vth| plus body effect). Ms5 is now three 40/1 units, each in its own n-well tied to its source, with 27 kohm. Cd for +25 uA is now 1.19 V, which leaves 289 mV of margin.
- **Gain error of 0.99% at ff_cold.** The AC test at vref saw a zero formed by the divider and the sense-node capacitance, which added about 1.9 degrees of false lead at 10 kHz. The OTA's reference input is now fed through the divider's Thevenin resistance (1.33 Mohm), and the block bench reads 0.50%.
- **One-sided gm sag.** With the pair's bulk on vss, gm sagged by 4.8% at sense = vref - 0.27 V at ss_cold but not on the other side, which would rectify the swing. The pair now sits in an isolated p-well tied to the tail, and the sag is 2.6% at most and symmetric.
- **Ro Cd under 15 ms at ff_cold.** It was 13.4 to 14.6 ms because the pfet load's Early voltage is only about 17 V in weak inversion. The load degeneration went from 2 to 3 Mohm, which gives 17.5 ms.
- **Sizing script read gm_ota 20% high.** The tables hold no gmb, so the body factor from the peak gm/ID was too small. The script takes gmb/gm = 0.4 from the simulated operating point.

Open: the negative end of the trim range is 1.5 ib_sv at trim, so it reaches -22 uA at trim (-45 uA at out) at ss_cold, where the bias gives 14.9 uA, against a budget of +/-50 uA at out. The positive end reaches 72 uA there. In the 20 mismatch samples of dc_error at tt no output lay more than 10.2 mV from vref, so none reached the end of the range. The range is left for the corner work.

## Bias

- **Start-up device left on at ff_cold.** The sense nfet (10/2) could sink 2.6 uA against a 2.7 uA pull-up, so the start-up device still carried 45 nA after start-up. The sense nfet went to 40/2 and the pull-up to two 0.42/20 pfets in series (0.8 uA at tt, 1.27 uA at ff_cold).
- **The core started without its start-up device.** On the 1 ms ramp a copy with the start-up device removed reached 21 uA at tt and 29 uA at fs_hot, so the startup row could not show that the device works. Displacement current in the pfet gates is mirrored into nb, and the weak-inversion loop has a gain of 8 at low current. MIM capacitors of 20 x 20 um from pg and pc to vdd and from nb to vss hold the zero state, and the copy without a start-up device then stays at or below 0.6 nA at all twelve corners and crossings that were run. Capacitors of 12 x 12 um still let it start at sf_hot, fs_hot and ff_hot.
- **Mirror headroom at ss_cold.** The first cascode bias diode (4/4) left 0.38 V across each mirror device. It is now 2/4, which leaves 0.6 V.
- **R1 from the tables 40% high.** The first estimate (6.0 kohm) left out the rise of MN2's threshold with its source voltage. The sizing script now solves Vgs1 - Vgs2 = n I R1 with n from the peak gm/ID, which gives 4.26 kohm (4.2 kohm in the cell).

## Clamp

- **On-resistance over 2 kohm at the slow corners.** The first switch (nfet 10 um, pfet 20 um, 2 x 5 um res_high_po) reached 2.34 kohm at ss_cold with out at mid-rail, where both halves are weak under back bias. The switch widths were doubled and the resistor cut to about 650 ohm, which gives 1.36 kohm at worst and 30 to 34 fF off.

## Measurement code and tables

- **Negative pfet tables.** ngspice reports a pfet's id, vth and vdsat as positive, and the first table script flipped their sign. The values are kept as ngspice gives them.
- **Gate capacitance without overlap.** ngspice's `cgg` leaves out the overlap (19.8 fF against 26.1 fF from an AC gate current at W 10, L 1). The tables store cgg + cgso + cgdo.
- **A file cut in the middle of a number parsed as a row.** The reader now refuses a file without a final newline.
