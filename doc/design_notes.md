# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulations at the corner named (`signoff sim`, kit models, estimated wire loads), unless an entry says that they come from an extracted layout.

## Input stage

- **Follower gain of 0.93.** With M1 at L = 0.5 um the Rx voltage was 0.233 V for 0.25 V of input at 1 MHz (tt). M1 carries a fixed current, but its Vsd moves by the input swing plus the swing of gpa, and at L = 0.5 um its gm ro is about 20. M1 went to L = 1 um, which brought the gain to 0.974.
- **THD of -40 dB at 1 MHz.** The third harmonic was 0.93% at tt. At the input peak M2 saw 0.42 V across it against a Vdsat of 0.35 V, so it left saturation and the mirror copied a different current than M2 carried. M1 was widened for a lower Vsg1 and M2 went to gm/ID 6 (W = 160 um), which gave -58 dB.
- **THD of -41.7 dB at ss_cold.** The same headroom problem returns at ss_cold, where |Vth| is 1.13 V. M1 was widened again to W = 400 um (gm/ID 10), which gave -47.7 dB there with ideal bias currents and -55 dB with the beta multiplier, whose current is lower at that corner.
- **Gain 3% low after the M1 change.** A lower Vsg1 raises the Vsd of M2 to about 0.6 V, while the output copy is held at 0.49 V by its cascode, so the PMOS ratio came out under 2. Rx was cut from 2.03 to 1.96 kohm to centre the typical current on 1 mApp.
- **Follower current under 250 uA at the cold corners.** The beta multiplier gives 14.7 uA at its lowest crossing, and a ratio of 16.5 left 245 uA in each follower. The sink ratio went to 17.5 (350 uA at tt).
- **THD of -37.2 dB at fs_hot (review case V1).** With the input common mode at vdd - 1.8 V, M1 of each follower was 63 mV below saturation at the input trough at fs, 85 C (pfet threshold 0.78 V), while at sf, -20 C (1.18 V) M2 had 1 mV left. M1's Vsd is vin + Vsg1 + Vsg2 - vdd and M2's is vdd - vin - Vsg1, so with a fixed common mode the window between them moves by the whole threshold spread. Two changes mend it. A level shift (20 uA through a 40 kohm res_high_po, bypassed by 3.7 pF of MIM) puts M1's drain 0.8 V below the M2 gate, which adds 0.8 V to M1's Vsd and leaves the sink 0.7 V or more. A cascode on M2 (XM2ca, XM2cb on vbp) fixes M2's Vsd, so the input may sit lower, and the common mode moved to vdd - 2.4 V. THD at 1 MHz at fs_hot went to -54.2 dB on the first try. The shift is a bias current times a poly resistor, so it grows with temperature while the thresholds fall, which is the direction the window needs.
- **Transconductance following the NMOS to PMOS skew (review case V2).** The output copies sat at 0.49 V behind their cascodes while M2 sat at vdd - vin - Vsg1, which moved with the input and the corner. M2 now has its own cascode on the same gate line (vbp) and at the same current density as the copies' cascodes, so the copies and M2 see the same Vsd at every corner. The copies (XMpo, XMpb) moved into input_stage beside M2a and M2b, so the four can be drawn as one common-centroid group (review case V5). The drive row then spans 0.841 mApp (fs_hot) to 1.210 mApp (ss, -20 C, 3.6 V, res low) over ten corners and crossings.
- **M2 cascodes without a ring contact in the NMOS row.** The M2 cascodes were moved into the NMOS row to even out the two rows of the layout, and the layout script stopped because the generated pfets had their guard-ring contacts on the bottom bar only (viagb), which faces away from the channel there. Devices that face up are now requested with the contacts on the top bar (viagt).

### Saturation margins at the signal peaks

Vds less Vdsat, in mV, smallest over two periods at 1 mApp and 1 MHz into 1 kohm, with the input set for exactly 1 mApp at each corner (headroom block bench, `signoff sim ... headroom --schematic`, schematic with estimated wire loads). The smaller of the two devices of each pair is given. The crossings are sf at -20 C and 3.0 V and 3.6 V with res and cap low (sf_cold, sf_cold36), fs at 85 C and 3.6 V with res and cap high (fs_hot36), ff at 85 C and 3.0 V with res and cap low (ff_hot), and ss at -20 C and 3.6 V with res and cap low (ss_cold_low).

| Devices | tt | ss_hot | ss_cold | ff_cold | fs_hot | sf_cold | sf_cold36 | fs_hot36 | ff_hot | ss_cold_low |
|---|---|---|---|---|---|---|---|---|---|---|
| M1a, M1b | 492 | 494 | 527 | 479 | 236 | 732 | 742 | 248 | 473 | 661 |
| M2a, M2b | 160 | 190 | 116 | 136 | 213 | 113 | 119 | 220 | 204 | 109 |
| XMpo, XMpb | 160 | 203 | 129 | 126 | 214 | 108 | 115 | 225 | 186 | 125 |
| M2 cascodes | 272 | 152 | 329 | 380 | 286 | 251 | 243 | 276 | 178 | 279 |
| sinks | 818 | 348 | 668 | 1262 | 479 | 535 | 1126 | 1069 | 292 | 1160 |
| PMOS output cascode | 369 | 76 | 356 | 636 | 85 | 334 | 630 | 378 | 41 | 605 |
| XMnd, XMno | 140 | 154 | 111 | 124 | 157 | 110 | 123 | 175 | 151 | 124 |
| NMOS cascodes | 343 | 221 | 475 | 433 | 221 | 408 | 396 | 246 | 161 | 499 |

M1, M2 and the copies keep at least 108 mV everywhere in this set. The PMOS output cascode is the tightest device at the hot corners at 3.0 V (41 mV at ff, 85 C), where the out peak of vref + 0.5 V leaves 1.0 V for the mirror and the cascode. The 16 sf and fs crossings of the crossings configuration were not all run with this bench.

## Output stage

- **Cascode gate switch that never conducted.** A series PMOS switch could not pass the 0.64 V cascode bias of the first cut with its gate at 0 V. Each output cascode now has its own bias generator, and the reset cut-off only pulls that gate to its rail. The diode branch keeps its own generators, so the trim node stays biased during reset.
- **Output impedance of 82 kohm at 1 MHz.** The bottom mirror devices sat 0.08 V above Vdsat (NMOS) and had an ro of 3 to 6 kohm, which limited the cascode to about 86 kohm at every frequency up to 1 MHz. The mirror devices now have 0.43 V (NMOS) and 0.49 V (PMOS) across them, and the cascodes went to L = 1 um, which gave 202 kohm at 1 MHz.

- **Cascode gates that over-tracked temperature.** The first generators were narrow diodes at 20 uA, ten times the density of the cascodes. Their overdrive grew faster with temperature and bias current than the mirrors' Vdsat, so the mirror margin at the 1 mApp peaks ran from 38 mV (ss_cold) to 316 mV (ff, 85 C, 3.0 V), and at ff, 85 C the output cascode fell 159 mV into triode. Each generator is now a diode at the density of its cascode on top of a res_high_po resistor, so the diode copies the cascode's Vgs and only the resistor's drop (a bias current times a poly resistor) sets the mirror's Vds. The mirror margins now lie between 100 and 213 mV over ten corners and crossings.
- **Output impedance of 71 kohm at 1 MHz after the generator change.** The resistor put about 30 kohm in series with each output cascode's gate. The output then moved the gate through Cgd, and the gate moved the cascode's current, which behaves as a resistance that falls with frequency. The vbpo and vbno generators now run at 80 uA with a quarter of the resistance, and |Zout| at 1 MHz came back to 135 kohm (tt).
- **Output resistance of 140 kohm at ss_cold.** The real part of the output admittance at ss_cold was seven times the tt value and flat from 10 kHz to 1 MHz, and it came from the PMOS output cascode's drain-to-well current with the well on vdd. Tying the well of the PMOS cascode to its source took the output resistance at ss_cold to 1.7 Mohm. The other PMOS cascodes and the generator diodes got their own wells too, so all of them keep the same Vgs at the same density.
- **Output resistance under 500 kohm (review case V3).** The first cut reached 207 kohm at fs, 85 C. The output cascodes went longer (PMOS 640/1.5, NMOS 320/2), and the mirror devices got more Vds (0.65 V and 0.5 V of generator drop). The peak of |Zout| now lies between 634 kohm (ss_hot) and 1.15 Mohm over the locked corners. It is 435 kohm at ff, 85 C, 3.0 V, a crossing where the bias current is 38% above typical (see below).
- **THD of -30.6 dB at 10 MHz (tt) with L = 2 cascodes everywhere.** It was -27.0 dB at ss_cold. The second harmonic dominated (HD2 -33 dBc and HD3 -52 dBc at tt once the M2 cascodes were shortened) and grew by 20 dB a decade, so the two halves were failing to cancel. Long cascodes on the trim branch (XMpbc, XMndc) and on M2 added capacitance to the NMOS half's extra mirror node, and they went back to L = 1 um, with the PMOS output cascode at 640/1.5. That gave -41.0 dB at tt and -38.3 dB at ss_cold. Extra capacitance at po, no, trim or pbo moved the result by only 0.3 to 0.8 dB, so delay between the halves was not the main cause. The cause was vbp, which the M2 cascodes and the trim branch cascode share and which sits behind about 35 kohm of generator. trim moved vbp through the Cgd of XMpbc, and the M2 cascodes passed that to the followers. 3.6 pF of MIM from vbp to vdd (and 0.8 pF on vbn) took THD at 10 MHz to -45.6 dB at ss_cold and -49.0 dB at best, which also meets the stretch row.
- **Output resistance at ff, 85 C, 3.0 V.** The PMOS half sets it there (2.3 uS of the 2.1 uS total real admittance at 30 kHz; the NMOS half reads slightly negative through the servo). A 640/2 output cascode gave 487 kohm and an 800/2 one 552 kohm (peak of |Zout|), but both cost 10 MHz THD at ss_cold (-40.2 and -39.7 dB against -45.6 dB), so the cascode stayed at 640/1.5. The boost amplifier below closed the case.
- **Output resistance in hold at the hot, 3.0 V, resistors-low crossings.** With the servo held, rout_hold read 315 kohm at ss, 85 C, 3.0 V, resistors low (fs 320, sf 337, ff 339, and 433 and 445 kohm at 3.6 V), against 500 kohm, and hold_vector_10k reached 1.99% against 1.5% (schematic, `signoff sim crossings/crossings.toml hold --schematic`). Three attempts on the PMOS half, each run on the schematic:
  1. A boost amplifier holding po at a fixed level (the old generator node). rout_hold went to 1259 to 1947 kohm at the six crossings, but THD at 10 kHz in hold fell to about -47 dB against -65 dB, because XMpo's Vsd stopped following M2a's drain, which moves with the signal. Rejected.
  2. The boost amplifier with two NMOS pairs (8/2, 20 uA tails each) on a 32/2 pfet load, holding po + pbo at 2 gp1, so that po follows M2a's drain as pbo moves against it, and a 40/1 nfet follower on 20 uA driving vbpo. It replaces the vbpo generator (XMgp2, its four resistor stripes, the 80 uA sink XMk2) and its hold plate XCbp. Every row held, with 1209 to 1868 kohm at the six crossings and thd_10mhz at -46.05 dB at ss_cold, but the cell came out 29147 um2 with a 30 x 30 um plate on the amplifier's output.
  3. Kept: attempt 2 with a 20 x 20 um plate (XCb). The boost loop has 29 to 35 dB of gain at 10 kHz and crosses over at 11 to 17 MHz with about 82 deg of margin (a deck of our own with the loop broken at the follower gate, not committed). rout_hold is now 1209 kohm at the worst crossing and 2157 to 3031 kohm at the locked corners, and hold_vector_10k 0.21 to 0.53%. thd_10mhz at ss_cold moved from -45.84 to -45.55 dB (schematic) and from -44.3 to -43.9 dB with the extracted stage spliced into the schematic driver by hand, and the swing at fs_hot rose from 1.51 to 1.60 Vpp. Power at tt fell from 7.315 to 7.263 mW. The cell is 25725 um2.
- **Boost load near its limit.** With 16/2 loads the amplifier's load device kept 125 mV of margin at fs, 85 C, 3.6 V, resistors low. 32/2 loads give 226 mV.
- **Output conductance below zero with the servo running.** From 10 to 100 kHz the real part of the output admittance is now about -0.3 uS at tt and -0.5 uS at ff_cold with the servo running, against +0.84 and +0.68 uS before, because the PMOS half no longer hides the servo's own negative loss. The loop rows do not move (servo_pm within 0.1 deg).
- **output_ratio down to 1.93.** The block bench moves only pbo, so the amplifier moves po against an M2a copy that stays still, and the ratio reads 1.927 to 1.949 on the extracted stage against about 1.99 before (limit 1.9 to 2.1). In the driver, drive moved by +0.4%.
- **Three MIM plates missing in LVS.** The first drawing of the output stage had only XCbp and XCbn, while the schematic had gained the hold capacitors on vbp and vbn (XCvbp_1, XCvbp_2, XCvbn). netgen found 2 MIM plates against 5. Two 30 x 30 um plates on vbp and one 20 x 20 um plate on vbn were added, and `signoff run signoff/output_stage.toml` then matched.
- **Swing 27 mV lower at fs_hot on the extracted stages.** The swing at fs_hot was 1.482 Vpp against 1.508 Vpp on the schematic (limit 1.2 Vpp, stretch 1.6 Vpp missed in both). The resistors are drawn as stripes in series (three for each level-shift resistor, four for each generator resistor), and every joint adds contact heads, so at the cells' single-device lengths the level-shift resistors came out 2.8% high and the generator resistors 3.0 to 4.0% high, and the mirrors took that much more of the headroom. With the extracted stripes shortened by hand to the cells' resistances the swing came back to 1.515 Vpp. The cells now describe each resistor as the stripes that are drawn, with the stripe lengths cut so that the series value equals the old single-device value within 0.5% (stand-alone ngspice check at tt), and the layout draws the same lengths.
- **THD at 10 MHz 1.0 dB worse on the extracted stage.** With both stages extracted (capacitance only) the 10 MHz THD at ss_cold was -44.6 dB against -45.6 dB on the schematic. Groups of wiring capacitors were deleted from the extracted netlist of that run (thd_10mhz at ss_cold in build/sim), and the deck was run again by hand with ngspice and the THD post hook. Without the output stage's capacitors the run gave -45.6 dB, without those on out -45.4 dB, and without only the two from out to the output cascode gates -45.4 dB, while the input stage's capacitors and those on vbp, trim, nd and no moved it by 0.2 dB at most. The extraction puts 49 fF from out to vbpo and 26 fF from out to vbno. Moving the out track away from vbpo (it now runs between po and no in the channel) took off only 3 fF, which points to the couplings between drain stripes and gate fingers inside XMpc and XMnc, so they come with the 32 and 16 fingers and were kept. The row keeps 10.6 dB of margin (stretch 4.6 dB).

### Driver with both stages extracted

Figures from `signoff sim signoff/bedeit.toml drive thd_1mhz thd_10mhz zout input_step --corner tt,ss_cold,fs_hot` (swing, settle and servo_pm from a second call with the same corners), once with input_stage and output_stage from their extracted layouts (capacitance only, `--out build/sim`) and once on the schematic (`--schematic`, `--out build/sim_schematic`). The bias, servo and clamp ran from their schematics in both, and bedeit.spice keeps its wire estimates between the blocks.

| Row | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | fs_hot extracted | fs_hot schematic |
|---|---|---|---|---|---|---|
| drive (mApp) | 1.003 | 1.000 | 0.907 | 0.908 | 0.844 | 0.843 |
| power (mW) | 7.32 | 7.31 | 5.04 | 5.05 | 6.72 | 6.74 |
| thd_1mhz (dB) | -62.1 | -62.4 | -60.2 | -60.5 | -58.9 | -59.2 |
| thd_10mhz (dB) | -47.4 | -47.7 | -44.6 | -45.6 | -47.5 | -48.1 |
| zout_1mhz (kohm) | 168 | 183 | 171 | 187 | 162 | 174 |
| zout_10mhz (kohm) | 19.9 | 21.6 | 20.7 | 22.4 | 20.1 | 21.4 |
| zout_peak (kohm) | 1061 | 971 | 1387 | 1301 | 798 | 752 |
| input_step (%) | 0.006 | 0.041 | 0.064 | 0.145 | 0.011 | 0.058 |
| swing (Vpp) | 2.038 | 2.068 | 2.020 | 2.027 | 1.482 | 1.508 |
| settle (mV) | 0.24 | 0.23 | 0.23 | 0.23 | 0.55 | 0.56 |
| servo_pm, 600 ohm (deg) | 77.0 | 76.9 | 72.0 | 72.0 | 70.3 | 70.2 |

Every row is met in both sets, apart from the swing stretch at fs_hot. |Zout| at 1 and 10 MHz is set by the output capacitance there, and it falls by 7 to 9% because out carries 134 fF of wiring in the extracted output stage (mostly the couplings above and 41 fF to po), partly offset by drain junctions that the layout gives as half of the schematic's estimate (ad of 0.145 um2 against 0.29 um2 per um of width, because every drain stripe is shared by two fingers).

The block rows on the extracted stages (`signoff run signoff/input_stage.toml` and `signoff/output_stage.toml`) read as follows, with the schematic (`signoff sim ... --schematic`) in parentheses.

| Row | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| input_transconductance (mS) | 1.009 (1.007) | 0.863 (0.862) | 0.912 (0.912) | 1.194 (1.191) | 0.852 (0.850) |
| output_ratio | 1.993 (1.991) | 1.994 (1.994) | 1.995 (1.995) | 1.991 (1.987) | 1.992 (1.991) |

The output bench also prints the output resistance at out with both halves on, 881, 587, 802, 962 and 574 kohm extracted at the five corners in the same order (839, 581, 787, 889 and 568 kohm on the schematic).

### Swing at the hot corners

With the boosted PMOS cascode the swing read 1.602 Vpp at ss_hot and 1.592 Vpp at fs_hot on the extracted leaves, against 1.6 Vpp for the stretch row. To see which device gives out first, we ran a copy of the swing deck that saves Vds less Vdsat and the drain current of every device in the signal path (schematic, ss_hot and fs_hot, not committed).

- **Positive peak.** XMpc leaves saturation first at both corners and is already 150 to 170 mV into triode at 1.3 Vpp. The boost amplifier keeps its current flowing by pulling vbpo down (from 1.06 V to 0.45 V at 1.60 Vpp, ss_hot), which leaves 66 mV across XMpc. Two effects then distort the PMOS half. po rises by 53 mV at the peak and changes the current of XMpo through its Vsd (THD of the XMpo current 1.9%, of M2a 0.01%). The fast gate swing also reaches out through the large Cgd of the device in triode.
- **Negative peak.** XMnc leaves saturation first, near 1.45 Vpp at both corners, while XMno keeps 190 mV. no then falls by 50 mV, which distorts the XMno current in the same way (2.2% at 1.60 Vpp, ss_hot).
- **Both halves.** They carried about the same distortion, so the load current reached 2% where each half did. With the same deck a wider XMpc (960/1.5) gave nothing (1.611 and 1.607 Vpp against 1.614 and 1.604 Vpp on the schematic), because its larger Cgd undid what the smaller rise of po gained.

The mirror drops were left alone, so the 0.1 V margins at the 1 mApp peaks stay as they were. We made three attempts, each screened on the schematic at the five corners with `signoff sim signoff/bedeit.toml swing thd_10mhz hold zout headroom drive thd_1mhz --schematic --corner tt,ss_hot,ss_cold,ff_cold,fs_hot`. Swing figures are given in the order tt, ss_hot, ss_cold, ff_cold, fs_hot. The landed commit reads 2.148, 1.614, 2.073, 2.628 and 1.604 Vpp there.

1. XMnc 480/2 (XMgn2 54/2 at its density) and XMpc 640/1. The swing went to 2.212, 1.684, 2.123, 2.681 and 1.670 Vpp. hold_thd_10k fell from -64.8, -68.2, -62.7, -62.5 and -64.6 dB to -58.3, -59.5, -56.5, -57.2 and -60.4 dB, with the second harmonic at ss_cold up from -65.5 to -56.4 dBc. By the square law XMnc at 320/2 has twice the gm of XMndc, which keeps no moving with nd under signal, and at 480/2 it has 2.45 times. Not kept.
2. Attempt 1 with XMndc 120/1 (XMgn1 6.75/1), which restores the gm ratio of two. The swing read 2.211, 1.683, 2.122, 2.681 and 1.670 Vpp, and hold_thd_10k came back to -64.2, -67.0, -61.8, -62.5 and -64.7 dB. The drain of the wider XMnc still cost 19% of zout_1mhz (214 kohm at fs_hot against 267 kohm) and 18% of zout_10mhz, and thd_1mhz lost up to 1.1 dB (tt). Not kept, because attempt 3 meets the row without these costs.
3. Kept: XMpc 640/1 alone. The length of 1.5 um dated from before the boost amplifier, when XMpc set the output resistance of the PMOS half. At L = 1 its Vdsat and its Cgd are lower, so po rises less at the peak and less of the gate swing reaches out. The schematic reads 2.182, 1.654, 2.101, 2.652 and 1.644 Vpp. The mirror margins at the 1 mApp peaks did not move (headroom, smallest of M1, M2, the copies and the NMOS mirror 140.5, 154.7, 111.8, 123.6 and 157.4 mV), and XMpc itself now keeps 112 mV at ss_hot and 115 mV at fs_hot against 48 and 53 mV.

The kept change on the extracted leaves, from `signoff sim signoff/bedeit.toml swing drive thd_1mhz thd_10mhz zout hold --corner tt,ss_hot,ss_cold,ff_cold,fs_hot`, with the landed commit's figures from the same command in parentheses:

| Row | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| swing (Vpp) | 2.174 (2.140) | 1.646 (1.602) | 2.096 (2.064) | 2.644 (2.621) | 1.636 (1.592) |
| drive (mApp) | 1.006 (1.006) | 0.860 (0.859) | 0.912 (0.912) | 1.191 (1.190) | 0.848 (0.848) |
| power (mW) | 7.266 (7.265) | | | | |
| thd_1mhz (dB) | -65.2 (-64.8) | -63.2 (-63.2) | -61.5 (-61.3) | -64.4 (-63.4) | -60.4 (-60.4) |
| thd_10mhz (dB) | -48.4 (-47.4) | -48.2 (-47.1) | -45.3 (-43.7) | -48.6 (-47.7) | -47.9 (-46.8) |
| zout_1mhz (kohm) | 262.0 (258.8) | 253.7 (251.8) | 261.7 (258.0) | 265.1 (261.2) | 249.2 (247.7) |
| zout_10mhz (kohm) | 29.90 (29.34) | 29.24 (28.72) | 30.45 (29.82) | 29.88 (29.29) | 28.60 (28.13) |
| rout_hold (kohm) | 2636 (2697) | 2256 (2308) | 3204 (3244) | 2665 (2760) | 2252 (2350) |
| hold_vector_10k (%) | 0.244 (0.238) | 0.284 (0.278) | 0.200 (0.197) | 0.241 (0.232) | 0.284 (0.273) |
| hold_thd_10k (dB) | -70.8 (-69.4) | -72.9 (-72.8) | -66.8 (-66.3) | -68.2 (-66.3) | -65.4 (-65.4) |

The swing now meets 1.6 Vpp at the five corners with 35 mV to spare at fs_hot. rout_hold lost 1 to 4%, and every other row held or improved. `signoff run signoff/output_stage.toml` passes, with output_ratio at 1.9340, 1.9371, 1.9487, 1.9283 and 1.9367 (1.9337, 1.9368, 1.9486, 1.9273 and 1.9361 before). The cell shrinks from 25725 to 24819 um2. The copy of XMpc and of its old generator in the input_gm block bench went to L = 1 as well, which raises input_transconductance by 0.6 to 0.9% (1.0168 mS at tt against 1.0086 mS), because the bench sets po from that generator, not from the boost amplifier.

At the 3.0 V, 85 C crossings with the resistors low the row is still missed. There the swing reads 1.535 Vpp at ff and 1.503 Vpp at ss (1.495 and 1.463 Vpp before), from `signoff sim crossings/crossings.toml swing --corner ff_hot_3v0_rc_low,ss_hot_3v0_rc_low` on the extracted leaves. At ss, 85 C, 3.0 V, resistors low, rout_hold reads 1258 kohm against 1289 kohm before. XMnc is now the first limit at the hot corners (XMno current THD 2.2% against 2.0% for XMpc at 1.61 Vpp, ss_hot), and attempt 2 shows that a wider XMnc with a matching XMndc gives about 30 mV more at the cost of a fifth of |Zout| at 1 and 10 MHz.

## Benches and simulator

- **Trailing comments broke the netlist.** A `*` after a device line is not a comment in ngspice, and signoff could not find the subcircuit. Trailing comments use `$`.
- **Operating point failed silently.** While the bias, servo and clamp were still behavioural stand-ins in a private configuration, Newton iteration failed at the operating point and ngspice fell back to a transient operating point. That left the 10 uF blocking capacitor uncharged (it read as about 1 ohm at DC) and out at 0.8 V instead of vref, with no error. Every bench with the blocking capacitor now stops with an error when the capacitor carries more than 1 uA at the operating point. The guard was seen to trip on those stand-ins. The transistor-level driver reaches its operating point without the fallback at the four corners, so no simulator option is set for it.
- **THD refused on the first THD and swing benches.** A maximum time step of 5 ns at 1 MHz (0.5 ns at 10 MHz, 50 ns at 100 kHz) is exactly the limit of period/(20 x harmonics) that the THD code accepts, and rounding put it just over. The benches now step at 4 ns, 0.4 ns and 40 ns.
- **Post hooks failed with a shell syntax error.** signoff runs a post command through bash, where an unquoted `i(vsense)` is a syntax error. Column names are quoted in the configuration.
- **Device probes do not survive extraction.** bias_op read the start-up device's current as `@m.xbias.xms...[id]`, which fails once the bias is simulated from its layout, where devices are renumbered. It now prints the device's gate-source voltage from the nets sx and nb (startup_vgs_mv).
- **Block bench printed no transconductance.** The first input_gm deck kept the currents of its first operating point in vectors and read them after the second one, but every `op` opens a new plot and the old vectors are no longer visible, so the figure was empty. The values are now carried from one analysis to the next in control variables (`set`), and the figure is computed in the last plot.
- **Suffix refused in a control expression.** `let gm = (a - b)/10m*1e3` failed with "RHS invalid", because control-language expressions take no SI suffixes. The decks write 10e-3.
- **servo_ota stops on the extracted servo.** `signoff sim signoff/bedeit.toml servo_ota --corner tt` ends with "unknown subckt" for servo_integrator, because the bench places the servo's integrator on its own while the extracted servo is one flat subcircuit. The bench is run with `--schematic`, which gives Ro Cd 21.7 ms and a gain of 49.5 dB at tt.
- **A conditional netlist lost the kit's parameters.** The first imbalance deck chose between a resistor from vdd and one to ground with `.if`. With any `.if` block in the deck, ngspice reported every kit parameter as undefined (rrdl, cp1f and others) and stopped. The resistor's far end is now a bench rail at vdd or at 0 V, set by the sign of the imbalance.
- **A row parameter used only inside an expression was refused.** signoff stops when a deck never writes `{NAME}` for a parameter that a row sets, and `{first_reset + after_release}` does not count. Each row parameter now has its own `.csparam`, and the sum is formed in the control block.
- **Release into 7 kohm drove 0.34 mApp instead of 0.15 mApp at tt.** The short run that sets the input started at the nominal input, which asks for 7 Vpp at out into 7 kohm, so the measured current was clipped and the scaled input came out 2.3 times too large. The settle check refused the run because the current was not within 10% of its target. The short run now starts at the input for the target current.
- **Three decks kept the old input common mode.** The first-reset, DC-shift and imbalance decks were written while the common mode moved from vdd - 1.8 V to vdd - 2.4 V, and they still set vdd - 1.8 V, so their first runs drove the followers 0.6 V off their window. The common mode is now the parameter input_cm of benches/fixture.spice, which every deck that drives the inputs uses (startup.sp, which ramps the supply, repeats the 2.4 V in its behavioural source).
- **DC-shift run killed by the kernel.** With the extracted leaves, 200 ms of 1.2 Vpp at 100 kHz ended with ngspice exit code -9 at four of five corners, and the kernel log showed each run out of memory at 6 to 11 GB. The deck's save list does not survive `reset`, so every node of the extracted leaves was kept at every 0.1 us step. The deck now gives the save list again after `reset`, takes the level without signal from an operating point, and keeps only the second half of the run (48 MB per run). The bench also allows 90 minutes.
- **A failed let did not stop the deck.** The first crossing count in servo_pm_slow used sum(), which the control language lacks. The let failed, the `if` that tested the vector only warned, and the deck went on to print a margin. signoff voided the run on the error message. The count now uses mean() times the length.
- **Hand reruns drew other mismatch.** A run deck from signoff's output folder, rerun by hand with ngspice, gave -5.6 mV at 6 ms for tt sample 17 of settle, against -13.7 mV in signoff's own run, while the nominal run matched. signoff's runs read the .spiceinit in the spice folder of the output (ngbehavior=hsa among others), so hand reruns copy that file next to the deck.
- **Two make targets raced on the layout.** `make crossings` and `make mismatch`, started as two make calls at once, both ran `make layout`, and the crossings build stopped with "Magic wrote no pfet_g5v0d10v5_l4_nf1_viagb100_w20.gds", because both wrote the device cells into build/gds/devices at the same time. The crossings configurations were then run by their signoff commands on the layout that the mismatch call had built. doc/crossings.md now says to start the targets from one make call (`make -j 2 crossings mismatch JOBS=4`), which builds the layout once.
- **A figure far under its limit was taken for a wrong unit.** With the hold gate, mode_exit_600 read 0.78 to 0.91 mV against 30 mV, and signoff failed the row, asking whether the deck prints in mV. It does; the hold_shift bench now declares hold_shift_mv and mode_exit_mv as printed, in signoff/bedeit.toml and in the crossings and mismatch configurations.

## Servo

- **Resistors did not parse.** Instances of res_high_po named with an `R` prefix failed with "unknown parameter (vss)", because the kit's resistor is a subcircuit. Every resistor instance uses an `X` prefix.
- **Cd too low for +25 uA of trim at ss_cold.** With Ms5 as 20/2 pfets, bulk on vdd and 30 kohm, Cd had to fall to 0.8 V, under the pair's saturation limit of about 1.05 V, because Vsg reached 1.47 V (high |Vth| plus body effect). Ms5 is now three 40/1 units, each in its own n-well tied to its source, with 27 kohm. Cd for +25 uA is now 1.19 V, which leaves 289 mV of margin.
- **Gain error of 0.99% at ff_cold.** The AC test at vref saw a zero formed by the divider and the sense-node capacitance, which added about 1.9 degrees of false lead at 10 kHz. The OTA's reference input is now fed through the divider's Thevenin resistance (1.33 Mohm), and the block bench reads 0.50%.
- **One-sided gm sag.** With the pair's bulk on vss, gm sagged by 4.8% at sense = vref - 0.27 V at ss_cold but not on the other side, which would rectify the swing. The pair now sits in an isolated p-well tied to the tail, and the sag is 2.6% at most and symmetric.
- **Ro Cd under 15 ms at ff_cold.** It was 13.4 to 14.6 ms because the pfet load's Early voltage is only about 17 V in weak inversion. The load degeneration went from 2 to 3 Mohm, which gives 17.5 ms.
- **Sizing script read gm_ota 20% high.** The tables hold no gmb, so the body factor from the peak gm/ID was too small. The script takes gmb/gm = 0.4 from the simulated operating point.
- **Cd had no drawn form.** The kit's generator draws MIM plates of at most 30 um on a side, and the first Cd was four plates of 53.5 um. Cd is now sixteen plates of 26.64 um. On the schematic at tt, servo_ota reads 23.00 pF and Ro Cd 21.7 ms, against 23.06 pF and 21.8 ms before, and servo_loop reads fc 811 Hz at 7 kohm against 809 Hz (`signoff sim signoff/bedeit.toml bias_op servo_ota servo_loop servo_trim clamp_op --corner tt`, before and after the change).
- **load_diode shorted to vdd in the first layout.** The deep n-well ring around the pair reaches 3.4 um below the pair's rings, and its vdd tie landed inside the channel on the load_diode track. The pair and its ring now sit 3.8 um above the channel.
- **Drawn 1 Mohm units about 0.7% high.** Each 1 Mohm unit is drawn as eight straight stripes of 125 um in series, so that netgen compares the summed length exactly. Every stripe carries the model's head resistance and length adder (about 0.96 kohm together at w = 0.35 um), which puts a unit 0.7% above one stripe of 1000 um. This was worked from the model, not simulated. The divider ratio is kept because every unit is split the same way. The trim resistors are single stripes.
- **Servo on its extracted layout.** `signoff run signoff/servo.toml` gives a phase margin at 600 ohm of 69.3 deg at worst (fs_hot) against a model of the output stage. With the bias, clamp and servo extracted, `signoff sim signoff/bedeit.toml drive startup servo_pm dc_error settle --corner tt` gives fc 839 Hz at 7 kohm (884 Hz on the schematic), pm 76.2 deg at 600 ohm (77.0 deg) and a worst dc_error of 8.7 mV in sample 10 (10.2 mV in sample 4 on the schematic). The drawn pair, load and trim units are split into units that draw their own mismatch, so the samples differ from the schematic's. An earlier floorplan, with the trim units drawn as single fingers, gave 15.9 mV in sample 9 in the same run. The nominal final offset in settle stays at -2.55 mV.

Open: the negative end of the trim range is 1.5 ib_sv at trim, so it reaches -22 uA at trim (-45 uA at out) at ss_cold, where the bias gives 14.9 uA, against a budget of +/-50 uA at out. The positive end reaches 72 uA there. In the 20 mismatch samples of dc_error at tt no output lay more than 10.2 mV from vref, so none reached the end of the range. The range is left for the corner work.

## Hold

While hold is high the servo is frozen, so the admittance at out in the band is the output stage's own and the current into 7 kohm matches that into 600 ohm. hold, like rst, is 1.8 V logic with its own buffer and level shifter in the clamp block, and it drives run, which is low in hold.

- **Freeze.** run opens a transmission gate (xhold_n 1/0.5, xhold_p 2/0.5, its runb from a local inverter) between the OTA's output and cd, and the OTA keeps its bias. cd then carries only the junction leakage of the switches on it, and the trim current stays where the loop left it until the next reset, where cd is preset as before. The first freeze opened a switch in the OTA's tail instead (xrun, 1/0.5); see cd pulled toward the pair in hold, below.
- **Ripple frozen with the integrator.** A freeze at full gain keeps the 10 kHz ripple of the trim current as a DC error, and that error flows in the whole load. On a copy whose cut switch took its NMOS gate from run, so that the gain cut came only with hold (schematic, 7 kohm, 1.2 Vpp, eight phases), out stepped by 55 mV at tt and 86 mV at ff_cold, against 30 mV. That copy could not be drawn, because cutb then reaches no device, so the planted fault run_and_cut_swapped swaps the gates of the tail switch and of the cut switch's NMOS instead.
- **Fault that did not build.** The first planted fault (the cut switch's NMOS on run) left cutb without a terminal in the servo layout, and the build stopped at the port label; signoff counts a failed build as no catch. The fault now swaps run and cutb between the two switches, so both nets keep their devices.
- **Gain cut before the freeze.** A second pin, slow, is raised by the sequencer for the second 5 ms of the 10 ms settle interval. cut rises with slow or hold and falls only in reset (a latch on vccd, see Mode shifters under Clamp), and it is shifted like hold. With cut high a transmission gate (xcut_n 1/0.5, xcut_p 2/0.5) opens between cd and the trim gate. Four of the sixteen Cd plates sit on the trim gate, and a 15 x 36 um plate (xcouple, 1.10 pF) joins it to cd, so the gate follows 0.15 of cd's moves. The integrator then sees twelve plates plus the coupling, and the loop gain falls by 5.1 (sizing/servo.py at tt). The cut itself freezes the ripple of that instant, and the slower loop removes it over the 5 ms, while its own ripple at the gate is five times smaller. The first plate was 15 x 15 um (0.47 pF, a share of 0.07 and a cut of 10.7) and the second 15 x 29.4 um (0.91 pF, 0.13 and 6.0); see The slow loop's reach and The OTA's range at 3.0 V, 85 C, below. When hold rises the gate is already off cd. The trim gate is preset with cd in reset, whatever cut is.
- **Large swing of cd in slow.** To undo a frozen gate error the slow loop has to move cd by the error over 0.07. At tt, 7 kohm, the cut froze about 6.7 uA and cd moved by 0.39 V over the 5 ms (schematic), which the pair and the load keep in saturation. A first look at the DC levels with meas avg showed shifts of up to 32 mV that were an artifact: meas avg starts and ends a window on the nearest time step, which at 5 us steps moves the mean of a 1.2 Vpp sine by tens of mV. The bench now integrates out - vref in a capacitor and reads each window from two exact samples.
- **Charge injection and leakage (tail switch and 0.47 pF plate).** From runs of the hold_shift deck at 7 kohm with the sine at phase 0 (schematic): when run falls, cd jumps by +6.4 mV (tt) to +7.1 mV (ss_hot) as the mirror of the OTA's load turns off, and the trim gate follows by +0.43 to +0.48 mV, about 0.1 uA of trim current or 0.7 mV at 7 kohm. Over the 32 windows the gate drifts by -0.27 mV (tt), -0.50 mV (fs_hot) and +2.5 mV (ss_hot). At ss_hot cd itself rises by 39 mV in 3.1 ms, about 0.2 nA of leakage into 17.7 pF from the OTA's load branch, and the gate sees 7% of it, which moves out by 2.8 mV over the windows at 7 kohm. The gate's own leak, through the junctions of the four switches on it, has a time constant of about 1 s at every corner (model fit); it falls tenfold with ngspice's gmin, so it is the simulator's conductance rather than device leakage.
- **Margin with slow high (review case H2).** servo_pm_slow is the servo_pm bench with slow held high from the operating point. With cut high the trim gate has no DC path and the operating point is undefined, so the deck puts a 1e12 H inductor from gate to cd on the flattened nets, which works on the schematic and on the extracted servo. A 1e11 ohm resistor in its place forms a lag network with xcouple and read 48.8 deg at tt, 600 ohm, against 61.5 deg with the inductor (extracted leaves, a copy of the run's deck rerun by hand). The inductor resonates with xcouple near 0.23 Hz, where a sweep of 2001 points from 0.15 to 0.35 Hz showed the loop gain falling to 0.02 and crossing 1 twice within 3 mHz. The bench therefore sweeps from 1 Hz and stops unless the loop gain crosses 1 exactly once.
- **Margin below the tissue zero.** At 600 ohm the slow loop crosses over at 10 to 17 Hz, below the tissue zero of 26.5 Hz, and still keeps 57 deg. At tt the loop lags by 118.5 deg at 13.2 Hz, of which the load takes 63.6 deg, because the integrator is past its leak corner there. The figures below come from `signoff sim signoff/bedeit.toml servo_pm_slow --corner tt,ss_hot,ss_cold,ff_cold,fs_hot -j 2` on the extracted leaves, with the same run on the schematic (`--schematic`) in parentheses.

| Corner | fc at 600 ohm (Hz) | pm at 600 ohm (deg) | pm at 1 kohm (deg) | pm at 7 kohm (deg) |
|---|---|---|---|---|
| tt | 13.2 (13.3) | 61.5 (62.9) | 74.9 (76.3) | 95.0 (95.1) |
| ss_hot | 10.5 (10.5) | 58.9 (60.2) | 70.7 (71.9) | 96.0 (96.2) |
| ss_cold | 11.0 (11.0) | 58.5 (59.7) | 70.6 (71.9) | 95.6 (95.7) |
| ff_cold | 17.0 (17.2) | 66.6 (68.2) | 81.3 (82.8) | 94.3 (94.3) |
| fs_hot | 10.4 (10.5) | 57.2 (58.4) | 68.9 (70.2) | 95.7 (95.8) |

- **Settling with slow high (review case H4).** The settle deck now raises slow at 6 ms, 5 ms after release as the sequencer does, and keeps it high. The fixture drives slow through 50 ohm from a PWL source whose edge sits at 10 s unless a deck sets slow_rise, so the other benches still run with slow low. In the slow state the loop settles with a time constant of 13.8 ms (ff_cold) to 26.9 ms (fs_hot) and rings at 9 to 13 Hz. We took these from a least-squares fit of the one-period DC levels from 8 ms on to a line plus a damped cosine (a script of our own, not committed), on runs to 160 ms at tt, ss_hot, ss_cold and fs_hot and to 141 ms at ff_cold. Five time constants at fs_hot after slow rises put the final value at 141 ms, where it was 46 ms before. The loop's own residual there is about 20 uV at fs_hot.
- **out drifts while slow is held high.** After the transient the DC level of out does not settle. It keeps moving by 3.6 uV/ms (ss_cold) to 37 uV/ms (ff_cold), because with cut open the trim gate's only DC path is the gmin leak above, and the loop holds the gate by ramping cd (2.2 mV/ms at tt, from 1.86 V at 11 ms to 2.18 V at 160 ms). The OTA needs an input error that grows with cd's distance from its rest point, so out ramps with it. The tt run rerun by hand with gmin = 1e-15 showed no ramp (0.01 uV/ms) and the same time constant (19.5 ms), and out settled at -1.73 mV, against -5.31 mV at 160 ms with the default gmin. The ramp is left in the figures. Between the check at 11 ms and the final value at 141 ms it adds 0.5 mV (ss_cold) to 4.8 mV (ff_cold) to settle_error. The final value is good to about 20 uV as far as the loop is concerned, but it is not within well under a millivolt of a settled level, and a later final value would only move it further.
- **Trim correction left to the slow loop.** In tt mismatch sample 17 the output's DC level at full gain lands at -13.6 mV. The blocking capacitor must be charged to that level after release, so at 6 ms the trim current still overshoots and the gate has 85 mV to come back (at full gain it gets there by 25 ms). With slow high the gate follows only 0.07 of cd, so cd rose by 0.87 V to 2.65 V, and the OTA's finite gain (49.5 dB in servo_ota, with k = 1/3) turned that into 8 mV more error. With gmin = 1e-15 out settled at -21.7 mV. With the default gmin the ramp comes on top and steepens from 72 to 103 uV/ms over the last 35 ms while cd sits at 2.78 to 2.79 V, so drive_offset reads -28.47 mV at 141 ms against its limit of 30 mV. These come from hand reruns of sample 17 at full gain and with slow at both values of gmin, saving cd, the gate and the trim sources.

The settle figures below come from `signoff sim signoff/bedeit.toml settle` on the extracted leaves, before the change with `--corner tt,ss_hot,ss_cold,ff_cold,fs_hot --samples 20 -j 2` on commit ee6145b (final value at 46 ms, slow low), and after it with `--corner tt --samples 0`, `--corner ss_hot,ss_cold,ff_cold,fs_hot --samples 0 -j 2` and `--corner tt --samples 20 -j 2`. Only the tt samples are rows.

| Corner | settle_error before (mV) | settle_error after (mV) | final offset before (mV) | final offset after (mV) | time constant with slow (ms) | drift with slow (uV/ms) |
|---|---|---|---|---|---|---|
| tt | 0.29 | 4.10 | -2.27 | -4.91 | 19.0 | -21.6 |
| ss_hot | 0.47 | 3.72 | -2.50 | -5.25 | 25.1 | -14.1 |
| ss_cold | 0.22 | 1.40 | -0.73 | -0.32 | 24.1 | -3.6 |
| ff_cold | 0.11 | 6.27 | -2.24 | -5.63 | 13.8 | -37.0 |
| fs_hot | 0.51 | 5.28 | -2.63 | -7.03 | 26.9 | -24.5 |
| tt, 20 samples | 0.23 to 1.48 | 0.28 to 11.22 | -13.63 to 9.03 | -28.47 to 15.51 | | |

One settle run at tt took 48.2 s of CPU (user plus sys from `time`) before and 142.2 s after, so the 25 runs of the settle rows grow from about 20 to about 59 minutes. One servo_pm_slow run at tt, 600 ohm took 14.5 s, and its 15 runs 41.3 s. The machine was shared with other runs, so these times are rough.

- **Slow loop out of range in one mismatch sample.** With slow raised 5 ms after release, as the sequencer does, drive_offset read -68.8 mV and settle_mismatch 47.1 mV in sample 8 at tt (`signoff run signoff/bedeit.toml`, extracted leaves, commit ab6e4bc). The OTA offset of that sample sets a target of about -17 mV at out, and recharging the blocking capacitor to it takes the full-gain loop about 30 ms at 600 ohm: without slow the trim gate first falls by 69 mV, then rises by 98 mV and settles near 30 ms. At 6 ms it still has 98 mV to go, and with slow high the gate follows cd only through xcouple, so cd must move about 1.5 V. It reaches the top of its range (2.8 V) near 30 ms, the loop loses its gain and out drifts at about 0.4 mV/ms to the end of the run (a hand rerun of that sample with gmin 1e-15 still drifts at 0.2 mV/ms). Under the sequencer hold rises at 10 ms, where the sample sits at -21.7 mV. Mended by the larger coupling plate (The slow loop's reach, below).
- **Cut latch settled set at an operating point.** The latch has two DC states with rst low, and in 1 of about 1030 whole-driver operating points (and in zout on the extracted top cell at ss_hot) gmin stepping left it set, with out about 1 V from vref. Every bench that starts with rst low now gives the latch's cleared state as a nodeset (the state that the power-up reset leaves) and stops if cut is high at its operating point.

- **cd pulled toward the pair in hold.** The crossings run on commit ab6e4bc missed hold_shift at four 3.0 V, resistors-low crossings (42.1 mV at sf_hot_3v0_rc_low into 7 kohm) and mode_exit at two, and the shift depended on the phase: 42.1, 33.7 and 28.9 mV at 0, 45 and 315 deg, 3 to 9.5 mV at the others. Hand reruns of that run's deck at sf_hot_3v0_rc_low, saving the OTA's nodes, showed the cause. With the tail switch open the tail, and with it the pair's p-well, floated up to about 1.37 V, 0.13 V below the OTA's inputs, and the sense device conducted in weak inversion between cd and the tail. cd drifted toward that level from either side: at phase 0 from 1.02 V up to 1.41 V over the windows, at phase 180 from 2.08 V down by 9.6 mV/ms (the tail's 1.36 to 1.39 V is from a rerun with the 23 um plate below), and the trim gate followed by its share of cd. Leaving hold, the running loop brought the level back, so mode_exit read the same step with the other sign. A rerun with 15 ms of slow instead of 5 ms gave the same 42.3 mV, so the slow loop's settling was not the cause. Hold now steers: the OTA keeps its tail current and a transmission gate between its output and cd opens. The OTA's output then runs to a rail, and when hold falls it shares its charge with cd's 18 pF (its capacitance, worked by hand from the drains on it, is a few hundred fF at most). With the schematic servo in the run's extracted netlist and the 0.91 pF plate below, hold_shift at sf_hot_3v0_rc_low read 14.7 mV into 7 kohm.
- **The slow loop's reach.** With the gate at 0.07 of cd, the slow loop needs 14 times the gate's error in swing of cd. Two misses had that cause. (a) drive_offset in tt sample 8, above. (b) At sf_hot_3v0_rc_low the gate's ripple at full gain is 107 mV peak to peak into 7 kohm at 1.2 Vpp, and a cut at phase 0 froze it 51 mV high, so cd had to fall by 0.7 V. At 3.0 V the OTA loses its gain with cd near 1.0 V, and the level before hold stayed 17 mV from where the loop had held it. The fix is a larger share, at the cost of a smaller cut and so more ripple left in slow. On copies of the run decks with the plate made a square of 19, 21 and 23 um (extracted leaves, tail switch): sample 8's drive_offset read -26.2, -23.5 and -22.3 mV at 141 ms (-68.8 with 15 um), and hold_shift at sf_hot_3v0_rc_low 44.1, 41.5 and 38.7 mV, because the drift in hold above still dominated there. With the 23 um plate hold_shift into 7 kohm rose at the corners (12.4 mV at tt and 17.4 at ff_cold, against 7.0 and 9.3), since hold freezes the slow loop's own ripple, which grows with the share. The plate then became 15 x 29.4 um, the area of a 21 um square (0.91 pF, a share of 0.13 and a cut of 6.0 at tt), drawn long side down to keep the damper's plates where their columns reach the channel; a 21 um square left no free column for the damper's bottom plate or for cd. The servo grows from 40300 to 43530 um2 and the top cell from 145910 to 150351 um2. `signoff run signoff/bedeit.toml` on the changed circuit (build/signoff/r1 on the tree of commit 492617d, and build/signoff/r2 on commit c2bdaf6 with the same figures; extracted leaves) reads the figures in the table below, and drive_offset lies within -12.2 to 15.0 mV over the 20 samples at tt. The mismatch draws of the extracted servo changed with its devices, so sample 8 there is not the sample 8 above. `make mismatch` on the same circuit (50 samples at tt and at fs_hot) still misses drive_offset once: fs_hot sample 50 reads -25.7 mV from 40 to 80 ms and then drifts to -30.55 mV at 141 ms, as cd nears the end of its range at 3.0 V. It stood in signoff/pending. Three further attempts follow the table, and the last of them, a larger share, met it.

| Corner | hold_shift 7 kohm (mV) | mode_exit 7 kohm (mV) | servo_pm_slow worst (deg) | settle (mV) | final offset (mV) |
|---|---|---|---|---|---|
| tt | 10.29 | 8.96 | 61.2 | 2.44 | -3.69 |
| ss_hot | 7.97 | 6.17 | 57.1 | 2.19 | -3.96 |
| ss_cold | 7.69 | 6.55 | 57.1 | 1.24 | -0.51 |
| ff_cold | 16.88 | 15.16 | 67.7 | 3.78 | -4.06 |
| fs_hot | 7.43 | 6.39 | 55.6 | 2.99 | -4.96 |

- **The OTA's range at 3.0 V, 85 C (drive_offset, attempts 2 to 4).** `signoff sim crossings/mismatch.toml settle --corner fs_hot --samples 50` on commit 6eaa6c6 (the circuit of c2bdaf6, build/signoff/mm_settle, extracted leaves) gave sample 50 at -30.55 mV again. We reran that sample's deck by hand with the servo's nodes saved. At 11 ms cd sat at 1.674 V, the OTA's input error (sense - reference) was -6.46 mV and out -19.40 mV. From 40 ms on cd sat at 2.377 V, while the source of the load device xload_out sat at 2.537 V, so xload_out had 0.16 V across it and was leaving saturation. The input error grew to -8.57 mV at 40 ms and -10.19 mV at 141 ms (three times that at out), and the gmin ramp of cd then moved out by about 80 uV/ms. The top of cd's range is vdd less the load's drop (0.165 uA into 3 Mohm, 0.49 V) and its saturation voltage.
  - Attempt 2, half the tail (w=1 l=6, 0.17 uA, commit 3508c34). The degenerations set the OTA's gm and Ro, so the current only sets the drops. In the sample's deck, with the tail edited, the load's source rose to 2.754 V and out read -20.92 mV at 141 ms. `signoff run signoff/bedeit.toml` on that commit (build/signoff/r3, extracted leaves) ended SIGNOFF PASS with 34 of 34 rows and 6 of 6 faults. Against build/signoff/r2, servo_error_10k fell from 0.594% to 0.306% at ff_cold, servo_pm from 69.5 to 67.5 deg at worst, and hold_shift from 16.9 to 14.6 mV at worst. But `signoff sim signoff/bedeit.toml servo_ota --schematic --corner tt` read a gm deviation of 8.83% over the sense range at tt, against the 5% of servo_ota_linearity (4.33% at the worst crossing on the kept circuit). The pair's linear range is its side current times its degeneration, so half the current halves it. We reverted the change (commit 7c44d62).
  - Attempt 3, the load's degeneration from 3 to 2 Mohm (0.33 V drop), with the load devices lengthened from 8 um to keep Ro. In the sample's deck, with the load's stripes cut to 2/3 of their length and the load devices at l=12, the load's source sat at 2.690 V and out read -25.29 mV at 141 ms. `signoff sim crossings/crossings_schematic.toml servo_ota` on a copy of the tree read servo_ro_cd 12.87 ms at ss_cold_3v0_rc_low with l=12 and 13.34 ms at sf_cold_3v0_rc_low with l=16, against 15 ms; 11 and 10 crossings were below it. The kept circuit reads 15.53 ms there. l=24 has no model bin in the kit. servo_ota_linearity did not move (4.35%). The change was not drawn.
  - So the range at the top and these two budgets trade directly. The side current is bounded by the pair's linear range and the load's degeneration by Ro Cd. A gain stage in the OTA that does not rest on degeneration would mean redrawing the servo.
  - Attempt 4, kept: a larger share, the coupling plate from 15 x 29.4 to 15 x 36 um (1.10 pF, a share of 0.15 and a cut of 5.1 at tt, sizing/servo.py; commit aa6fb05). The plate grows downward under the sink row and stays shorter than the damper's column beside it, so the servo's area is unchanged (43530 um2). In the sample's deck, with the plate edited, cd settled at 2.332 V, 0.20 V under the load's source, and out read -23.01 mV at 141 ms. The cost is the slow loop's own ripple, which hold freezes: on a copy of the hold_shift deck at ff_cold, 7 kohm, hold_shift rose from 16.89 to 19.20 mV and mode_exit from 15.17 to 16.99 mV. `signoff run signoff/bedeit.toml` on commit aa6fb05 (build/signoff/r4, extracted leaves) ends SIGNOFF PASS with 34 of 34 rows and 6 of 6 faults. Its faults stage read the no_output_damper patch as regenerated for the new layout line (commit 0b09977). It reads the figures below. The rows that the closed cut decides (servo_pm, servo_error_10k, rout_hold, hold_vector_10k) are within 2% of build/signoff/r2, because with the cut closed xcouple has cd on both plates. drive_offset over the 20 samples at tt lies within -11.9 to 11.8 mV. `make mismatch` on the same commit meets every row over its 100 samples, with drive_offset from -24.2 mV (fs_hot, sample 48) to 11.8 mV. The layout change put the extracted servo's devices in another order, so sample 50 draws other mismatch there (-12.2 mV). `make crossings` on the same commit meets every row, with hold_shift 19.3 mV and mode_exit 17.2 mV at worst (16.9 and 15.6 mV before). The runs are in Crossings, mismatch and recorded runs.

| Corner | hold_shift 7 kohm (mV) | mode_exit 7 kohm (mV) | servo_pm_slow worst (deg) | settle (mV) | final offset (mV) |
|---|---|---|---|---|---|
| tt | 11.84 | 10.35 | 61.7 | 2.04 | -3.44 |
| ss_hot | 8.94 | 6.93 | 57.2 | 1.82 | -3.70 |
| ss_cold | 8.78 | 7.32 | 57.3 | 1.14 | -0.55 |
| ff_cold | 19.30 | 17.09 | 68.5 | 3.18 | -3.74 |
| fs_hot | 8.41 | 7.05 | 55.7 | 2.48 | -4.55 |

- **Fault patch left behind by the larger plate.** tests/faults/no_output_damper.patch holds the COUPLE_W, COUPLE_L line of layout/servo.py as context for the damper's line below it, so after the plate grew it no longer applied, and signoff would have counted the fault as not caught. A dry run of every patch against the changed tree found it before the faults stage of build/signoff/r4. The context line now carries the new size (commit 0b09977), and r4 and CI on commit 1232b99 caught the fault (open_out 2270 mV at ff_cold).
- **Output resistance in hold fell with the steering.** In hold the OTA now runs open loop, and its output swings from 0.89 to 2.87 V with the signal (tt, the hold deck's transient with 0.29 Vpp at out, rerun by hand from build/signoff/r2 with the OTA's output, cd and the gate saved). Through the open gate's overlap capacitance cd moves by 0.21 mV pp and the trim gate by 0.33 mV pp. rout_hold fell from 2277 to 3256 kohm (commit ab6e4bc) to 1641 to 2648 kohm, and hold_vector_10k rose from 0.20 to 0.28% to 0.29 to 0.47% (five corners, extracted leaves, build/signoff/r2), well inside 500 kohm and 1.5%. A switch that holds the OTA's output at a fixed level in hold would remove the swing. It was not tried, because the crossings and mismatch runs on this circuit were already under way. The running loop moved a little too: servo_error_10k at ff_cold went from 0.559% to 0.594%, and dc_error's worst sample from 16.5 to 11.2 mV with the new draws (not traced further).

- **Integrator bench left behind by hold.** servo_ota (run only by crossings/crossings_schematic.toml, where no CI configuration uses it) still gave the integrator cell six nodes after hold added run, so it stopped at every crossing with "Too few parameters for subcircuit type servo_integrator"; the partial crossings run on commit ab6e4bc never reached it. With run on vdd it read Ro Cd of 11.66 ms at ss_cold_3v0_rc_low against 15 ms, because the integrator cell holds twelve plates and the four on the trim gate join cd only in the servo cell, through the closed cut switch. The same bench on commit 5d68ba0 read 11.69 ms, so the servo change did not move it. The bench now puts the four gate plates on the OTA's output, and reads 15.5 ms there, as the 15.6 ms of the crossings before hold.

### Output open

With out open (an electrode off, or a multiplexer between electrodes) and the servo running, the closed loop is an inductance at out in parallel with about 1 pF of output capacitance. On the commit before the damper, a 1 fC kick at out grew into a sustained oscillation near 130 kHz: 1526 mV peak to peak at tt, 1607 mV at ss_cold and 2252 mV at ff_cold, while it died away at ss_hot and fs_hot (benches/open_out.sp, `signoff sim signoff/bedeit.toml open_out`, extracted leaves, the latter three from the planted fault's copy, which is the same circuit).

- **Cause.** The servo's loss at the resonance was negative. With out open and an AC current into out, the real part of the output admittance at the frequency where its imaginary part crosses zero was -0.07 uS at tt (133 kHz), -0.07 uS at ss_cold (111 kHz) and -0.17 uS at ff_cold (166 kHz) (extracted leaves). The excess phase comes from the OTA's current mirror. The load is degenerated by 3 Mohm on each side, and the mirror node carries the gates of the two 12/8 loads, so the mirror pole lies near 120 kHz, with the usual zero at twice that in the OTA's output current. On the schematic, with the OTA alone and its output held, the transconductance lags by 2.1 degrees at 10 kHz, 17.8 degrees at 100 kHz and 21 degrees at 130 kHz, and the mirror node by 4.3 and 41 degrees at 10 and 100 kHz. The loop read from servo_pm at 7 kohm (extracted, tt) lags an integrator by 27 degrees at 100 kHz and 39 degrees at 130 kHz. The PMOS half's conductance used to hide it; the boost amplifier took that away.
- **Lead in the integrator, rejected.** Half of Cd behind a 111 kohm res_high_po gives a zero and a pole (about 120 and 240 kHz) that mirror the OTA's pole and zero. On the schematic tt went quiet, but ff_cold still oscillated (1641 mV), and servo_error_10k at ff_cold rose from 0.54% to 1.07% against 1%. The 10 kHz error budget leans on the small lag that the mirror leaves at 10 kHz (Re L = -0.003 at 7 kohm and ff_cold), and a lead network has its largest real part at low frequency, so it cannot add loss near the resonance without adding it at 10 kHz.
- **Damper, kept.** A series R-C from out (two 21.2 um MIM plates, 1.9 pF, and one 1 Mohm unit) returned to vref through a 1/0.5 nfet on run. Its conductance rises as the square of frequency up to its corner near 85 kHz, so it adds about 0.6 uS at 100 kHz and 0.015 uS at 10 kHz, and run opens it in hold, where the servo forms no tank. The return is vref rather than vss, so in hold the floating plate swings around vref and never forward-biases the switch's drain. With the damper the real part at the resonance is +0.35 uS at tt (98 kHz), +0.45 at ss_hot, +0.31 at ss_cold, +0.29 at ff_cold (123 kHz) and +0.44 uS at fs_hot (extracted), and open_out reads 0 mV at the five corners with slow low and at most 0.02 mV with slow high. On the schematic, with one 30 um plate of the same area, it was at least +0.37 uS at the five corners and at sf and fs, -20 C, 3.6 V, resistors low, sf, 85 C, 3.6 V, resistors low and ff, -20 C, 3.6 V, resistors high. The other rows barely move (extracted, five corners): zout_1mhz 214.9 kohm and zout_10mhz 25.3 kohm worst, servo_error_10k 0.558% at ff_cold against 0.542%, servo_pm 69.5 deg, servo_error_imbalance 0.611%, and rout_hold 2333 kohm and hold_vector_10k 0.27% at ss_hot as before. The servo grows from 38943 to 40300 um2.
- **Damper layout.** The first drawing put the 1 Mohm unit inside the servo's resistor bank and the plate beside xcouple as one 30 um square, and the channel router found no free column (for the plate's bottom terminal, then for vref, whose stripe end the longer bank moved under the Cd array's vdd column). The unit is now its own part at the end of the passives row and the plate is two 21.2 um plates on one bottom sheet below the sink row, with the schematic written as the same two plates.
- **Planted fault.** no_output_damper leaves the damper out of the servo's schematic and layout. On a copy, open_out read 1526, 1607 and 2252 mV at tt, ss_cold and ff_cold and 0 mV at ss_hot and fs_hot.

## Bias

- **Start-up device left on at ff_cold.** The sense nfet (10/2) could sink 2.6 uA against a 2.7 uA pull-up, so the start-up device still carried 45 nA after start-up. The sense nfet went to 40/2 and the pull-up to two 0.42/20 pfets in series (0.8 uA at tt, 1.27 uA at ff_cold).
- **The core started without its start-up device.** On the 1 ms ramp a copy with the start-up device removed reached 21 uA at tt and 29 uA at fs_hot, so the startup row could not show that the device works. Displacement current in the pfet gates is mirrored into nb, and the weak-inversion loop has a gain of 8 at low current. MIM capacitors of 20 x 20 um from pg and pc to vdd and from nb to vss hold the zero state, and the copy without a start-up device then stays at or below 0.6 nA at all twelve corners and crossings that were run. Capacitors of 12 x 12 um still let it start at sf_hot, fs_hot and ff_hot.
- **Mirror headroom at ss_cold.** The first cascode bias diode (4/4) left 0.38 V across each mirror device. It is now 2/4, which leaves 0.6 V.
- **R1 from the tables 40% high.** The first estimate (6.0 kohm) left out the rise of MN2's threshold with its source voltage. The sizing script now solves Vgs1 - Vgs2 = n I R1 with n from the peak gm/ID, which gives 4.26 kohm (4.2 kohm in the cell).
- **R1 had no drawn form.** res_high_po exists only at w = 0.35, 0.69, 1.41, 2.85 and 5.73 um, and R1 was 2 um wide. It is now 1.41 x 17.14 um, 4.225 kohm at tt against 4.226 kohm (ngspice operating point). On the schematic, bias_op at tt gives 19.978 uA against 19.972 uA, and startup gives 14.91 uA at ss_cold against 14.87 uA and 20.25 uA at ff_cold against 20.31 uA (`signoff sim signoff/bedeit.toml startup servo_pm settle dc_error --corner tt,ss_cold,ff_cold`, before and after). In the same runs servo_pm, servo_error_10k, settle and dc_error moved by less than 0.01 deg, 0.01%, 0.001 mV and 0.01 mV at their worst.
- **Every gate shorted to vss in the first layout.** The flow took the guard ring's met1 bar, which the generator draws when a ring contact is asked for, for a gate pad, so the gate bar joined the ring. Met1 that touches the ring's tap is no longer taken as a pad.
- **MIM landing too close to its bottom plate.** The via3 landing of a top plate sat 0.8 um from the met3 plate, under the kit's 1.2 um (KLayout capm.2b_a) and 1.34 um (Magic capm.11). It now sits 1.8 um out, and other met3 columns are kept 1.2 um from every plate.
- **Bias on its extracted layout.** `signoff run signoff/bias.toml` gives a reference current (bias_op, ib_in) of 14.89 to 20.27 uA over the five corners, lowest at ss_cold.

## Clamp

- **On-resistance over 2 kohm at the slow corners.** The first switch (nfet 10 um, pfet 20 um, 2 x 5 um res_high_po) reached 2.34 kohm at ss_cold with out at mid-rail, where both halves are weak under back bias. The switch widths were doubled and the resistor cut to about 650 ohm, which gives 1.36 kohm at worst and 30 to 34 fF off.
- **RS had no drawn form.** RS was 4 um wide. It is now 5.73 x 10.57 um, 672.0 ohm at tt against 671.3 ohm (ngspice operating point), and clamp_op at tt gives a worst on-resistance of 1.0171 kohm against 1.0169 kohm on the schematic (same runs as R1 above).
- **Source and drain landings 0.12 um apart.** On the 0.15 um rst buffer devices the first via landings (0.32 um square) broke met1 and met2 spacing. Landings are now 0.26 um wide, the width that the via enclosure rule needs.
- **Vias of 0.145 um.** Snapping each corner of a via at an off-grid centre gave cuts of 0.145 um. Centres are snapped first.
- **Gate pads under the met1 area rule.** The generator's gate pads on the 0.15 um devices are 0.29 x 0.23 um (0.067 um2). Every small pad is grown outward to 0.32 um.
- **Clamp on its extracted layout.** `signoff run signoff/clamp.toml` gives a worst on-resistance of 1.359 kohm (ss_cold) over the five corners, against 2 kohm.

### Mode shifters and the state without vccd

hold and slow have buffers on vccd, and hold and the gain cut have shifters, all like those of rst. The gain cut is a set-reset latch on vccd in front of its shifter. slow or hold sets it and only rst clears it, so cut rises with either pin and stays high until the next reset, whatever the pins do in between. While the loop runs slow, cd moves 14 times as far as the trim gate, so a gate that rejoined cd outside reset would step out by hundreds of mV (review case H1). hold keeps its own path to run, so hold falling with rst low restarts the integrator while the gate stays off cd.

The latch is a complex gate that drives cut_lv and an inverter (XMCP5, XMCN5) that returns cutb_lv to it:

- cut_lv is pulled up through XMCP1 (gate rst_lv, 0.42/1) and one of three parallel pfets gated by slowb_lv, holdb_lv and cutb_lv.
- cut_lv is pulled down by XMCN1 (gate rst_lv) or by a chain of three 1.3 um nfets gated by cutb_lv, holdb_lv and slowb_lv.

A set turns the chain off in the same edge that turns a pull-up on, and rst turns XMCN1 on as it turns XMCP1 off, so neither edge is a ratio fight and reset wins while slow or hold is high. The latch draws only leakage. cut follows slow within 6.3 to 11.5 ns and falls 5.1 to 9.4 ns after rst rises (`signoff run signoff/clamp.toml`, extracted, five corners).

At power-up, with vccd absent, the latch is unpowered and the cut shifter is held low by lvoff, as below. When vccd returns with rst high, reset dominance holds cut_lv low. When it returns with rst and the mode pins low, cutb_lv rises with vccd through its single pfet while cut_lv's pull-up is weak, so the latch comes up clear. In clamp_op, vccd ramps from 0 to its corner value in 10 us with vdd up, and cut stays under 0.4 uV with rst and slow rising with vccd and under 0.27 mV with every pin low (extracted, five corners, same run). The first reset clears the latch in any case.

With vccd absent no shifter input is driven. lvoff, a weak pfet pull-up on vdd whose gate is vccd, held low by an nfet on vccd, then rises and turns on three 0.42/1 pull-downs, which put the latches in reset, hold low and cut low. The pull-downs are 5.0 to 6.3 times stronger than a latch pfet that is fully on (sizing/clamp.py), so they also flip a latch that was in the other state when vccd went away.

- **The review's failure reproduced.** A copy of the schematic without the three pull-downs fails the vccd_off bench's guard at all five corners: rsth ends at 0.36 to 2.34 V, run latches low, cut latches high at fs_hot, and 0.52 to 0.60 mA flows out of the blocking capacitor at four of them. With the pull-downs vccd_off reads 0.97 to 2.12 mV (schematic, five corners).
- **Pull-up drew 2.6 uA.** The first lvoff pull-up had its gate on vss and drew 1.0 to 2.6 uA with vccd up. With its gate on vccd and L = 10 it draws 0.9 uA at most (ff, -20 C, 3.6 V) and is fully on only once vccd is gone.
- **Clamp drawn with one track per net: 8101 um2.** The first drawing had 28 tracks in a 31 um channel. Nets whose spans do not overlap now share a track height (the clamp routes its own channel), which gave 11 heights and 5867 um2, and tighter gaps between the 1.8 V devices and the mode drivers gave 5600 um2. Narrower gaps left no free column for rst and cshift.
- **Figures read as one sum.** `compose ... values $&a $&b` with negative numbers is parsed as a subtraction, and the static current read 0.59 uA instead of 0.12 uA (tt). The bench takes min() and max() of scalars instead.
- **A vector named like a node.** A glitch measure used a vector that was never defined and silently read the node of that name in another instance. The vectors are renamed and all defined.
- **mode_exit failed without the latch.** With cut = slow OR hold, slow and hold falling together with rst low after the 32 hold windows moved the DC level of out by 349 mV at tt into 7 kohm (`signoff sim signoff/bedeit.toml hold_shift --corner tt --schematic --at rtissue=7000`), against the review's -266 mV from a single phase. On the extracted leaves it moved by 204 mV (fs_hot) to 493 mV (ff_cold) into 7 kohm and by 4.6 to 17.9 mV into 600 ohm (`signoff sim signoff/bedeit.toml hold_shift --corner tt,ss_hot,ss_cold,ff_cold,fs_hot --at rtissue=7000,600` on a copy of the commit before the latch with the new deck). The sign follows the phase of the slow edge against the sine. With the latch the same run reads the figures in the table below.
- **The latch came up set in the operating point.** The benches that start with rst low (dc_error, servo_pm, zout, hold_shift and others) leave the latch's state to ngspice's operating point, because both states are solutions there. The first latch drove cutb_lv from a complex gate with a chain of three pfets. In a bench with the whole driver and rst low it came up set at all five corners on the schematic, with out 1.0 to 1.5 V from vref, and on the clamp alone ngspice also found the point between the two states. These operating points nearly always come from gmin stepping, which raises first the node with the stronger pull-up, and now and then from plain Newton. The latch now drives cut_lv from the complex gate, with weak pull-ups and a wide pull-down chain, and cutb_lv from an inverter with a single pfet. From a deck that prints cut at the operating point of the whole driver with rst low, it came up clear in every run on the schematic (five corners with 20 mismatch samples each, and the 21 crossings with 20 each) and on the extracted leaves at the five corners with 20 samples each. At the crossings on the extracted leaves with 5 samples each, 104 of 105 runs came up clear. The other (sf_cold_3v0_rc_low, sample 2) was the only one that converged by plain Newton, and it came up set. Any small change of the latch's sizes turned that run clear, so it is a chance outcome of the Newton path and not a margin that sizing can set. On the extracted leaves dc_error came up clear in all 100 samples of the five corners, 14.1 mV at worst (`signoff sim signoff/bedeit.toml dc_error --corner tt,ss_hot,ss_cold,ff_cold,fs_hot --samples 20`), and servo_pm, zout and input_step agree with the commit before the latch within 0.03% (the same command for those benches with `--samples 0`, on both commits).
- **Clamp bench started with the latch set.** The first toggle sequence held rst low at the start, and its operating point came up set, so cut fell at the first reset and the bench counted two extra edges. rst is now high from the start.
- **No free column for the latch.** The inner nodes of the series chain took tracks low in the channel, and their columns crossed every other net's (no free column for cut_stack2). The inner nodes of a series chain are now strapped on met2 across the gap between neighbouring devices and take no track. The cell grew from 125.4 x 44.7 um (5600 um2) to 131.1 x 44.7 um (5852 um2), and the top cell's outline and ports did not change.
- **hold_shift moved by up to 1.6 mV.** Into 7 kohm hold_shift went from 7.27 to 6.11 mV at tt, 6.66 to 7.35 mV at ss_hot, 5.95 to 4.32 mV at ss_cold, 9.41 to 9.64 mV at ff_cold and 6.06 to 5.29 mV at fs_hot, and into 600 ohm by 0.5 mV at most (same runs as above, extracted). The weak pull-up of cut_lv slows the edge of cut at the slow edge. On the schematic at tt, 60 fF on cut_lv of the clamp without the latch moved hold_shift from 6.89 to 6.15 mV, while 1 fF moved it by 0.02 mV, so the figure depends on the shape of that edge at the 1 mV level.
- **Crosstalk on the extracted clamp.** cut dips 11 to 13 mV when hold falls, through 0.45 fF from hshift (under 0.14 mV on the schematic), and the latch-driven edges are about twice as slow (rsth falls in 4.9 to 9.2 ns against 2.5 to 4.6 ns). Both are far below anything that the servo sees.

The mode rows with the latch, in mV, from `signoff sim signoff/bedeit.toml hold_shift vccd_off --corner tt,ss_hot,ss_cold,ff_cold,fs_hot --at rtissue=7000,600` on the extracted leaves (vccd_off without `--at`). The limit is 30 mV for the hold and mode exit rows and 50 mV for vccd_off.

| Row | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| mode_exit, 7 kohm | 7.62 | 8.36 | 6.67 | 9.07 | 6.02 |
| mode_exit_600 | 0.74 | 0.86 | 0.79 | 0.61 | 1.05 |
| hold_shift, 7 kohm | 6.11 | 7.35 | 4.32 | 9.64 | 5.29 |
| hold_shift_600 | 1.84 | 1.69 | 1.57 | 2.69 | 1.62 |
| vccd_off | 1.80 | 1.54 | 0.94 | 2.13 | 1.96 |

The planted fault cut_without_latch forms cut_lv as a NAND of slowb_lv and holdb_lv in the schematic and the layout. Applied to a copy of the project and built with `make layout`, it moves mode_exit into 7 kohm by 337 mV (tt), 208 mV (ss_hot), 240 mV (ss_cold), 491 mV (ff_cold) and 204 mV (fs_hot), and every operating point passed the deck's guards.

## Supply tracks

Each leaf brings vdd and vss into its channel on a met2 track, fed from the end nearest the corridor, where the top cell's met2 stub lands on its met3 strap. Every device reaches its track on a 0.4 um met3 column with one via2 at each end. The extraction is capacitance only, so the benches see no drop on these wires, and sizing/supply_tracks.py works it out. It takes each tap's current from a schematic operating point of the whole driver (rst low, quiet input) at tt and ff_cold, and sums segment current times segment resistance along each wire, with the nominal sheet resistances of the sky130A Magic technology file (met2 0.125, met3 0.047 ohm/sq, via2 3.41 ohm). The DC limits are those of the sky130_fd_sc_hd technology LEF at Tj = 90 C (met2 2.8 mA/um, met3 6.8 mA/um, via2 0.48 mA a cut). Figures at ff_cold from `python3 -m sizing.supply_tracks` on the final layout:

| Cell | Track | Width (um) | Length (um) | Current (mA) | Drop (mV) | Density, % of limit |
|---|---|---|---|---|---|---|
| input_stage | vdd | 16 | 139.4 | 1.842 | 0.93 | 4.1 |
| input_stage | vss | 17 | 94.2 | 0.794 | 0.42 | 1.7 |
| output_stage | vdd | 3.2 | 164.7 | 0.205 | 0.21 | 2.3 |
| output_stage | vss | 8 | 243.6 | 1.299 | 0.89 | 5.8 |
| bias | vdd | 1.6 | 182.2 | 0.113 | 0.86 | 2.5 |
| bias | vss | 1.2 | 175.9 | 0.052 | 0.56 | 1.5 |
| servo | vdd / vss | 1.2 / 1.4 | 181.4 / 32.2 | 0.039 / 0.061 | 0.04 / 0.10 | 1.2 / 1.6 |
| clamp | vdd / vss | 1.2 | 81.8 / 106.7 | 0.001 | 0.004 | 0 |
| top: stubs to the leaves | | as their tracks | 15 to 172 | up to 1.84 | 0.96 at most (input stage vss) | 5.8 at most |
| top: vdd strap, met3, fed at both ends | | 4 | 250 | 1.80 | 0.68 | 6.6 |
| top: vss strap, met3, fed at both ends | | 6 | 250 | 1.23 | 0.96 | 3.0 |

- **Input stage vdd track at 12.4 mV.** At 1.2 um the track carried 1.84 mA over 139 um, and the far mirror unit sat 12.4 mV below the feed. The common-centroid order still cancelled most of it: the mean drop at the taps was 8.25 mV for M2a against 8.22 mV for XMpo, and 8.79 mV against 8.99 mV for M2b and XMpb, about 0.02% and 0.12% of the mirror ratio at gm/ID 6 (estimated from the drops, not simulated). The track went to 16 um.
- **Tracks and stubs over 1 mV.** The input stage's vss (5.9 mV), the output stage's vss (6.0 mV) and the bias's vdd (1.15 mV) went to 8, 8 and 1.6 um. The stubs that continue them in the top cell then still dropped 2.0 mV (input stage vss, 164 um long), 2.6 mV (output stage vdd) and 1.0 mV (servo vss), so the input stage's vss went on to 17 um, the output stage's vdd to 3.2 um and the servo's vss to 1.4 um. The straps dropped 6.0 mV (vdd) and 4.2 mV (vss) fed from the bottom edge alone. They are now labelled and meant to be fed at both edges, and the vss strap is 6 um. The via2 cut at the end of the busiest column (the input stage's sinks, 0.19 mA) drops 1.3 mV, which is the same for every unit of a group.
- **Top cell via2 over via2.** With the 16 um input stage stub, the clamp's vdd stub landed inside it on the strap, and the two via arrays overlapped (60 via2.1a_b and 30 via2.2 errors in KLayout). Stubs of one net that overlap on their column now share one via array.

The input stage grew from 19027 to 26785 um2 and the bias from 15941 to 16016 um2 (CELL.area_um2) with these tracks, and the output stage from 21565 to 23692 um2 before its cascode got the boost amplifier (25725 um2 with it).

## Top cell

The leaves are placed around one vertical met3 corridor. The input stage, the output stage and the bias stack on its right, with the input stage and the bias mirrored so that their corridor ports lie near it, and the servo and the clamp stack on its left. The servo's channel sits just over the output stage's (see Smaller floorplan below), so out and trim cross the corridor almost straight. Every corridor port leaves its leaf on met2 at its own track's height, and the out column is kept apart from the rsth and rsthb columns by the 4 um vss strap. The first drawing passed both DRC decks (KLayout and Magic's full rules) and LVS of the whole driver, so there is no failure of the top cell to note.

- **Top cell on its extracted layout.** On the first floorplan, an earlier `signoff run signoff/bedeit_top.toml` (capacitance only) gave a worst |Zout| of 168.8 kohm at 1 MHz (fs_hot) and 20.19 kohm at 10 MHz (ff_cold). The top cell's own wiring adds 398 fF to the 6682 fF of the five extracted leaves (bedeit.wiring_fF is 7080 fF). Of that, 38 fF lies on out, which carries 193 fF of wiring in all against 154 fF in the leaves alone. Its largest added parts are 14 fF to vss and 13 fF to vref, whose column runs beside out's to the top edge. The reset lines add 1.8 fF (rsthb) and 0.8 fF (rsth) to out. The largest coupling added to a signal net is 10 fF between trim and ib_sv. ib_sv leaves the servo along 123 um of its channel beside the trim track (1 um pitch), the only long parallel run of the two.
- **Wire estimates against the extraction.** The estimates in the top schematic put 100 fF on out, more than the drawn wiring, so the models configuration read |Zout| 5.8 to 7.5% below the extracted top while it carried them. Without them it has no wiring between the blocks and reads 4.0 to 5.8% above it. The table gives |Zout| in kohm from three runs, all with the five leaves extracted: `signoff run signoff/bedeit.toml` before and after the estimates left, and `signoff run signoff/bedeit_top.toml` on the extracted top.

| Corner | 1 MHz, estimates | 1 MHz, no wiring | 1 MHz, extracted top | 10 MHz, estimates | 10 MHz, no wiring | 10 MHz, extracted top |
|---|---|---|---|---|---|---|
| tt | 164.2 | 182.2 | 174.9 | 19.56 | 22.27 | 21.11 |
| ss_hot | 161.6 | 178.8 | 171.8 | 20.13 | 23.01 | 21.76 |
| ss_cold | 167.7 | 186.7 | 178.9 | 20.40 | 23.37 | 22.09 |
| ff_cold | 163.0 | 180.8 | 173.6 | 18.76 | 21.23 | 20.19 |
| fs_hot | 159.0 | 175.5 | 168.8 | 19.75 | 22.51 | 21.32 |

**Smaller floorplan.** The servo now sits with its channel just over the output stage's instead of just under it, so the servo and the clamp fit within the height of the stages and the bias, and the gaps between the input stage, the output stage and the bias were closed from 5 to 2.5 um. The clamp keeps 5 um over the servo, because the servo's deep n-well comes to 0.55 um of its top edge and the KLayout deck keeps an n-well 4.5 um from a deep n-well (nwell.7). The leaves, the corridor and the ports are unchanged. The cell went from 472.7 x 298.7 um (141183 um2) to 472.7 x 254.3 um (120194 um2), still over the plan's 0.08 mm2, which the leaves alone (94672 um2) cannot meet without being redrawn. `signoff run signoff/bedeit_top.toml` on the new cell ends SIGNOFF PASS, with no DRC error in either deck and an LVS match, and gives a worst |Zout| of 167.5 kohm at 1 MHz (fs_hot) and 19.99 kohm at 10 MHz (ff_cold). The same run on the former floorplan gave 166.9 and 19.90 kohm. The top cell's wiring went from 7080 to 7073 fF (bedeit.wiring_fF).

## Measurement code and tables

- **Negative pfet tables.** ngspice reports a pfet's id, vth and vdsat as positive, and the first table script flipped their sign. The values are kept as ngspice gives them.
- **Gate capacitance without overlap.** ngspice's `cgg` leaves out the overlap (19.8 fF against 26.1 fF from an AC gate current at W 10, L 1). The tables store cgg + cgso + cgdo.
- **A file cut in the middle of a number parsed as a row.** The reader now refuses a file without a final newline.

## Model

The Verilog-A model, its fit and the records that run on it are described in Verilog-A model. These failures were met while fitting it.

- **Pole from the phase alone.** Each half's pole is taken from its phase at 10 MHz (128 and 79 MHz at tt), but the transistors lose 1.5% of amplitude at 10 MHz where one pole with that phase loses 0.1%. The model's first run at 10 MHz into 600 ohm gives 0.993 mApp against 0.984 mApp. Left as it is, because the row is at 1 MHz (0.26% at tt) and the THD runs set their input for the target current.
- **Output capacitance from 10 MHz alone.** One capacitance read at 10 MHz gave |Zout| of 219 kohm at 1 MHz against 180 kohm, because the capacitance at out falls from 0.84 pF at 1 MHz to 0.70 pF at 10 MHz while the conductance rises. A series R-C branch, fitted from 100 kHz to 30 MHz, gives 181 kohm.
- **Output conductance returned to vref.** With the output conductance tied to vref, the servo_pm bench (AC at vref) saw 1% of vref straight through to out at 7 kohm, and read a 10 kHz error of 1.38% against 0.12%. The conductance now returns to the supplies about the fit's output level, as the cascodes do.
- **Integrator without excess phase.** The peak of |Zout| read 662 kohm against 986 kohm, because the transistors' servo lags beyond its integrator (the divider, the pair and the trim path), which turns its loss negative near the resonance. One pole that gives that lag at 100 kHz (161 kHz at tt) brings the peak to 991 kohm and the 10 kHz error at 7 kohm to 0.17% against 0.12%.
- **Vector order of d_cosim.** d_cosim lists a vector from its top bit down. The first frame run wired rst to window[4], the driver ran with rst low from the start, and the model's output reached 78 V before the run stopped.
- **A clock from ngspice.** Each clock edge from an ngspice source is an analog time point, about 1.2e8 for the frame. The harness clocks the sequencer inside Icarus, so ngspice sees only the output changes (a 2 ms test went from 200,000 points to 2,200).
- **Outputs inside a long time step.** With d_cosim's default output delay of 1 ns, an output that changes inside a 1 us analog step makes d_cosim cut that step back to the output time. The outputs now reach the analog side 2 us after their clock edge, longer than the largest step, so no step is cut. This was set after the first failed run (the vector order above) and was not tested alone.
- **A sine that jumped.** The first frame input computed sin(2 pi f t) from the selected frequency, so the sine jumped when the index stepped at 0.566 s and the run stopped. The phase is now the integral of the frequency.
- **Interpolated output with XSPICE.** `.option interp` left a 19 ms gap in the written data of the frame. The frame now writes its vectors after `linearize` on a 0.2 us grid.
- **Shared fit folders.** Two records started together used one fit folder, and signoff emptied it under the first. Each record has its own.
- **THD sweep at 7 kohm set from a clipped first run.** The sweep's first run used the nominal input at every point, which clips into 7 kohm, so the input scaled from it overshot and the 1.2 Vpp points ran at 0.37 mApp (-24 dB). The first run now uses the nominal input scaled to the target current, and the points land at 0.171 mApp.
- **THD sweep's time step.** A step of a hundredth of a period was refused by the THD code at 10 kHz (it needs at most that step for five harmonics, and rounding put it just over). The sweep uses a two-hundredth.
- **Frame's nominal current.** The frame record took the nominal current as gm times twice the amplitude, but vinp and vinn each swing by the amplitude, so the input is four amplitudes peak to peak. The check for an absent current compared against half the true nominal. It now uses four amplitudes, with a window counted absent under half of that.

## Sequencer

The sequencer (rtl/sequencer.sv, constants and frequency table in rtl/sequencer_pkg.sv) runs a frame of nine frequencies from the 50 MHz clock. A 13-bit prescaler gives a tick every 100 us, and every interval of the frame is a whole number of ticks, so one 13-bit tick counter and the window index time the whole frame. rst, slow and hold are the state register themselves: reset (rst high), the first half of the servo wait (all low), its second half (slow high) and the windows (slow and hold high). Every output comes straight from a flip-flop. reset_n is asserted asynchronously and released through a two-stage synchroniser, which starts the prescaler one count ahead so that the first reset lasts exactly 0.5 s from the first clock edge that sees reset_n high.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 50 MHz clock |
| reset_n | input | 1 | asynchronous reset, active low |
| rst | output | 1 | reset of the driver, high while reset_n is low and during each reset interval |
| freq | output | 4 | frequency index 0 to 8 |
| slow | output | 1 | high from the middle of the servo wait to the end of the slot's windows |
| hold | output | 1 | high during the 32 measurement windows |
| window | output | 5 | index of the current window, 0 outside the windows |

The frequency table is 10, 20, 50, 100, 200 and 500 kHz, 1, 2 and 10 MHz, kept in units of 10 kHz, so a 100 us window holds whole periods of each. The sequencer only gives the index.

| Interval | Cycles | Time |
|---|---|---|
| first reset after reset_n | 25,000,000 | 0.5 s |
| reset of each later slot | 5,000 | 100 us |
| servo wait after rst falls, at full loop gain | 250,000 | 5 ms |
| servo wait with slow high | 250,000 | 5 ms |
| measurement window (32 back to back) | 5,000 | 100 us |
| slot | 665,000 | 13.3 ms |
| frame of nine slots | 5,985,000 | 119.7 ms |

After index 8 the frame starts again at index 0 with a 100 us reset. freq moves to the next index on the edge at which rst rises, so the sine has the whole reset and wait to settle.

### Testbench

tb/sequencer_tb.sv runs in Icarus (`python3 -m bedeit.sequencer_bench`, row sequencer_bench) and judges the outputs alone. It holds reset_n low from time 0 with the clock running, releases it, and runs the whole first frame, the first slot of the second frame and half of the next wait. It then asserts reset_n between two clock edges, checks that rst is high and the other outputs are at their reset values 1 ns later, releases it again and runs the 0.5 s reset and the first slot once more. Each of the following counts one failure:
- an unknown output at a sample 1 ns after any clock edge, from the first edge on;
- a reset, wait or window of the wrong length in cycles, or an output that changes away from a rising edge;
- an index out of order or out of the table, a missed wrap, or an index change inside a slot;
- a window index out of order, a slot with other than 32 windows, or a non-zero index outside the windows;
- hold or slow high while rst is high, hold high without slow, slow high in the first half of a wait or low in its second half or in a window;
- a window that holds no whole number of periods of its frequency (cycles x f / 50 MHz);
- a count of resets, waits, windows or wraps at the end of each part that differs from what the run length gives.

The run stops three quarters into a wait rather than half way, so that the mid-frame reset is asserted while slow is high and the check sees the reset clear it. It covers 57,687,500 cycles and took 280 s of vvp time (`signoff sim signoff/bedeit.toml sequencer_bench`, failures = 0). The planted fault sequencer_short_wait loads the wait one tick short, and the bench runner on a patched copy counted 14 failures (twelve full-gain halves of 245,000 cycles, and the restart's slot ending early). Copies with slow rising one tick late and with slow not cleared at the end of a slot (checks of our own, not committed) counted 23 and 32 failures.

### Flow

flow/run.sh runs the stock flow on sky130hd with the slow corner at ss, 100 C, 1.60 V and the fast one at ff, -40 C, 1.95 V (the kit's nearest Liberty to the vccd range of 1.62 to 1.98 V), a 20 ns clock, a 5% derate and a hold margin of 0.1 ns. bedeit/flow_report.py then runs OpenSTA on the final database, one corner at a time, with the flow's SPEF and the same derate. The figures below come from `signoff sim signoff/bedeit.toml sequencer_flow --corner tt` on the routed layout with its extracted parasitics.

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 12.82 ns | 14.96 ns |
| hold slack | 0.835 ns | 0.098 ns |
| max slew, capacitance, fanout violations | 0 | 0 |

The router ended with 0 violations after four passes (31, 9, 15, 0), and no antenna violation. The block has 40 flip-flops, 2635 um2 of cells at 56% utilisation, and the flow took 226 s.

### Failures met

- **$isunknown on a concatenation.** In Icarus 13.0, `$isunknown({rst, freq})` in an always block returned 1 while both signals were known, and each alone returned 0. The testbench tests the reduction XOR of the outputs against x instead.
- **Testbench at 20 s per million cycles.** The first testbench woke every clock edge to sample the outputs, and the run would have taken about 20 minutes. It now wakes only when an output changes and takes the length of each interval from the times of those changes, which must fall on rising edges. An output can turn unknown only through such a change, so each unknown stretch is timed at its ends and still counts one failure for every sample inside it.
