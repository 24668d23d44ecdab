Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases by hand (headroom, range, stability and start-up at the worst corner, the budgets). Every finding was accepted and the plan was changed before the first circuit. The table keeps each failing case with its fix and the bench or run that covers it. Status is as of the third cut, where ``signoff run`` runs the five locked corners with the five leaves extracted from their layouts together with the model, the sequencer's testbench and its flow, and ``make crossings``, ``make mismatch``, ``make recorded`` and the model's records have run outside CI (Crossings, mismatch and recorded runs; Verilog-A model).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Input common mode fixed at 1.2 V: M1 leaves saturation at 3.6 V, and an M2 sized for 3.6 V is in triode at ss_cold, giving 8 to 26% odd-order error at the current peak.
     - high
     - Input common mode at vdd - 1.8 V. M1 and M2 saturated at 3.0 and 3.6 V with the input at its peaks and M2 at 50% and 150% current.
     - drive, thd_1mhz, thd_10mhz at five corners; headroom block bench at ten corners and crossings (design notes); the 21 crossings
     - corners in CI; crossings run outside CI
   * - R2
     - The servo OTA senses out directly. An NMOS or PMOS pair covers only part of 0.9 to 2.1 V at ss_cold, rectifies the swing, and moves the DC level by 17 to 260 mV while driving, which dc_error cannot see.
     - high
     - Sense through a res_high_po divider toward vref (k = 1/3, 6 Mohm). OTA inputs saturated and gm within 5% over vref +/- 0.27 V.
     - settle (DC level while driving 10 kHz into 600 ohm); servo_ota block bench (gm within 2.6% at four corners); recorded 1.2 Vpp run at 100 kHz into 7 kohm
     - settle in CI; the recorded run is in Crossings, mismatch and recorded runs
   * - R3
     - A 100 ohm clamp with the servo closed through it: the servo must push Vos/Ron through the clamp, Cd winds to a rail, and 100 ohm is out of reach at ss_cold.
     - high
     - Both output halves cut off in reset, Cd tied to a replica of the nominal trim voltage, clamp of at most 2 kohm, first reset of at least 0.5 s.
     - settle at five corners; clamp block bench (1.36 kohm at worst over twelve corners and crossings); settle with 20 mismatch samples after a long reset and release into 7 kohm (recorded runs); first reset in the model's frame
     - settle in CI; recorded runs in Crossings, mismatch and recorded runs; the model's frame from an empty blocking capacitor ends the first reset within 0.35 mV of vref into 7 kohm (Verilog-A model, Long records)
   * - R4
     - K follows 1/R^2 and 1/Cd, so at ff_cold fc(7 kohm) reaches 1.6 kHz and the 10 kHz gain error 1.28%.
     - medium
     - fc(7 kohm) centred at 0.8 kHz and held within 0.4 to 1.4 kHz, no other loop pole below 100 kHz.
     - servo_pm at five corners, which prints fc and the 10 kHz gain error at 7 kohm
     - in CI
   * - R5
     - Finite integrator gain leaves I_imb/(K Cd Ro) of 56 mV, its leak adds a 28 ms pole, and degeneration multiplies load mismatch.
     - high
     - Ro Cd of at least 15 ms, offset sigma at most 2.5 mV with the load degenerated too, settle's final value five slow time constants after release.
     - dc_error with 20 mismatch samples; settle; servo_ota block bench (Ro Cd 17.5 to 25.4 ms)
     - in CI
   * - R6
     - A 1 ns budget on the extra delay of the NMOS half contradicts the 150 MHz pole budget, and an unmatched pole distorts by itself.
     - medium
     - The extra mirror node's pole above 300 MHz, budgeted as an uncancelled second harmonic under -46 dBc at 10 MHz.
     - thd_10mhz and its stretch row
     - in CI
   * - R7
     - A start-up bench with uic starts every node at 0 V, where the core starts by itself, and a start-up device that never turns off also passes a floor.
     - medium
     - Start from the zero-current state with .ic and a 1 ms ramp, reference current within 5 to 40 uA, and a planted fault that removes the start-up device.
     - startup at five corners, with the bias loaded by the real input stage, output stage and servo; planted fault no_startup_device (start-up device removed), which fails the startup row
     - in CI
   * - R8
     - vccd 1.62 V paired only with vdd 3.0 V. At 3.6 V against 1.62 V the level shifter can stick, and a settle bench that never saw rst toggle would still print 0 mV.
     - high
     - vccd 1.62 V at every corner but tt, crossings at sf, fs and split supplies, and no settle figure unless rst toggled and the current is present.
     - settle at ff_cold; clamp block bench at the crossings
     - settle in CI; clamp crossings run once outside CI (toggles at every one)
   * - R9
     - Rx alone moves the 1 MHz current to 1.19 mApp at ff_cold, and mirror Vds errors at 3.6 V take the last 5%.
     - medium
     - Follower gain and mirror ratio errors at most 4% at any corner, typical centred on 1 mApp.
     - drive and drive_tt
     - in CI

Second reading of the plan
--------------------------

Four more cases came from a second reading of the plan and the specification, with nothing simulated. Cases P1 and P2 were then run on the circuit, P3 and P4 are rules for parts built later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - With the input common mode at vdd - 1.8 V, M1 of each follower keeps about 15 mV of Vsd at the input trough at ff and 85 C, a corner that no locked row visits.
     - medium
     - The input stage was changed for case V1 below (level shift, cascoded M2, common mode vdd - 2.4 V). M1 now keeps 473 mV of margin at ff, 85 C, 3.0 V, and ff_hot_3v0_rc_low is a row of the crossings configuration.
     - headroom block bench (margin table in the design notes); thd_1mhz and thd_10mhz at the 21 crossings of ``make crossings``
     - fixed
   * - P2
     - No row held the 1% in-band error at 10 kHz, and the trim source's gm rises with the trim current, so a die with 25 uA of imbalance between the halves raises the loop gain.
     - medium
     - The locked row servo_error_10k, and an own row with +25 uA and -25 uA of imbalance at 600 ohm and 7 kohm. The imbalance comes from a bench resistor at the trim node, sized at each corner for 12.5 uA, which the NMOS mirror turns into 25 uA between the halves.
     - servo_error_10k and servo_error_imbalance at the five corners in CI, and at the crossings
     - fixed, 0.56% worst (ff_cold, -25 uA, 7 kohm)
   * - P3
     - Measurement windows of 10 us hold a tenth of a 10 kHz period, so a demodulated window depends on the phase of the sine.
     - medium
     - Windows of 100 us and nine frequencies that are multiples of 10 kHz, frame of 120 ms.
     - sequencer_bench in CI, which counts a failure for every window that holds no whole number of periods of its frequency, and times every interval of the frame; the model's frame record, which demodulates each window over whole periods
     - fixed, 0 failures
   * - P4
     - Only the leaves were extracted, so a swapped net or a heavy route between blocks would pass every row.
     - high
     - The top cell bedeit is drawn and has its own configuration of kind analog with DRC and LVS of the whole driver and zout_1mhz and zout_10mhz on its extracted netlist.
     - signoff/bedeit_top.toml (LVS matches 157 devices and 8 ports; 167.5 kohm at 1 MHz and 19.99 kohm at 10 MHz worst)
     - fixed

Review of the first cut
-----------------------

The first cut was read and simulated on the schematic at the four locked corners of the time and at thirteen crossings. The fixes were made in the circuits, with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - THD at 1 MHz of -37.2 dB at fs, 85 C, 3.0 V with resistors high. M1 was 63 mV below saturation at the input trough there, while at sf, -20 C M2 had 1 mV left. A vdd-referred common mode has no window at both ends of the 0.4 V spread of the pfet threshold.
     - high
     - A 0.76 V level shift between M1's drain and M2's gate (20 uA in a res_high_po, bypassed by MIM), a cascode on M2 on the same gate line as the output copies' cascodes, and the common mode at vdd - 2.4 V. fs_hot is a locked corner.
     - thd_1mhz and thd_10mhz at fs_hot in CI (-58.8 and -47.6 dB on the extracted leaves); headroom block bench, whose margins at ten corners and crossings are in the design notes (M1, M2 and the copies keep at least 108 mV); the 21 crossings
     - fixed
   * - V2
     - The transconductance followed the NMOS to PMOS skew (1.267 mApp at sf, -20 C, 3.6 V, res low), because the copies sat at a fixed Vsd while M2's moved with the input.
     - high
     - M2 and its copies see the same cascode-held Vsd, and the cascode gates come from generators that track the mirror's Vdsat. The typical current is centred at 1.001 mApp.
     - drive at the five corners in CI (0.843 to 1.186 mApp); drive at the crossings, including sf and ss at -20 C with resistors low at 3.0 and 3.6 V
     - fixed on the schematic at ten corners and crossings; the crossings run on the drawn leaves is recorded in Crossings, mismatch and recorded runs
   * - V3
     - Low-frequency output resistance of 207 to 511 kohm against 500 kohm, which takes 3.3% of the current into 7 kohm.
     - high
     - Longer output cascodes, more Vds on the mirror devices, stiff cascode gates, and the PMOS cascodes in wells tied to their sources (the well on vdd leaked at ss_cold). Own row zout_peak, later found to bound nothing (W2) and replaced by rout_hold.
     - rout_hold at the five corners in CI and at the crossings (W2)
     - fixed at the locked corners; 435 kohm at ff, 85 C, 3.0 V, res low on the schematic, listed as open
   * - V4
     - settle started with the 10 uF at vref and Cd preset on nominal devices, so its figure could not fail, and nothing judged the offset while driving.
     - medium
     - Own rows settle_mismatch and drive_offset over 20 fixed-seed mismatch samples, and the recorded first-reset run with 20 samples.
     - settle_mismatch (1.54 mV worst) and drive_offset (-14.9 mV worst) in CI; ``make recorded``
     - fixed
   * - V5
     - M2a and M2b were in input_stage and their copies in output_stage, so the PMOS mirror group could not be drawn in common centroid.
     - high
     - The copies moved into input_stage (a port change of both stages).
     - the layout of input_stage, with M2a, M2b, XMpo and XMpb in one common-centroid row with dummies; its LVS
     - fixed
   * - V6
     - fc at 7 kohm reached 1.44 kHz at sf, -20 C, 3.6 V, res low, over the plan's 1.4 kHz.
     - low
     - Accepted, with the figure held by servo_error_10k (at most 1%).
     - servo_error_10k in CI; servo_fc_7k block row at the crossings
     - accepted; see Crossings, mismatch and recorded runs for the present figure
   * - V7
     - The trim's negative end reaches -45 uA at out at ss_cold against the plan's +/-50 uA.
     - low
     - Recorded over the corners; no sample came near it.
     - servo_trim block row at the crossings; dc_error samples
     - recorded, no sample near the end

Building the model and the sequencer
------------------------------------

One more case came up while the model's long records were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The plan asks for THD records at 1 mApp into 600 ohm, 1 kohm and 7 kohm, but 1 mApp into 7 kohm needs 7 Vpp at out, beyond the output range of vref +/- 0.8 V, so that record can only show clipping.
     - low
     - The record runs at 1 mApp into 7 kohm as asked, and again at the 1.2 Vpp of the swing row (0.171 mApp).
     - ``make model-thd`` at tt, ss_cold and fs_hot (Verilog-A model, Long records)
     - recorded: clips at 0.50 to 0.56 mApp; at 1.2 Vpp -40.2 dB worst (fs_hot)


Review of the drawn driver and of the plan for the modes
--------------------------------------------------------

The landed driver was reviewed again as a whole, with single schematic runs of the cases the reviewer suspected, and the plan for the modes beyond the specification was read against it by hand. The cases below are those that the mode Hold and its rows cover. Figures in the status column come from the runs that the README's results name, on the extracted leaves unless the entry says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - At 10 kHz into 7 kohm the tissue current is off by 8.8% in vector and 5 deg with the servo running, against 0.44 deg into 600 ohm, because above the tissue zero the closed servo is a shunt inductance at out. servo_error_10k keeps only the amplitude term.
     - high
     - Mode Hold: the servo is frozen during the measurement windows, so the admittance at out is the output stage's own. servo_pm also prints \|L/(1 + L)\| and its phase at 10 kHz.
     - hold_vector_10k (hold bench) at five corners and the crossings; servo_pm prints t10k_pct and t10k_phase_deg
     - met: 0.28 to 0.46% in hold at five corners (signoff run on commit aa6fb05), 0.64% at worst over the 21 crossings; 8.5% at tt with the servo running (t10k_pct)
   * - W2
     - zout_peak reads above the output stage's own resistance, because the servo's excess phase makes its loss negative near the resonance, so it bounds nothing.
     - high
     - zout_peak is gone. rout_hold reads 1/Re(1/Zout) at 10, 20 and 50 kHz with hold high and the divider in place.
     - rout_hold (hold bench) at five corners and the crossings
     - met: 1653 to 2661 kohm at five corners (signoff run on commit aa6fb05), 1039 kohm at worst over the 21 crossings; 2277 to 3256 kohm before hold steered (commit ab6e4bc)
   * - W3
     - The drawn driver is 0.120 mm2 against the plan's 0.08 mm2.
     - medium
     - Budget of 0.20 mm2 for the whole IP with the modes.
     - bedeit.area_um2 (signoff/bedeit_top.toml)
     - 150351 um2 for the single-ended driver with hold, over the plan's 0.08 mm2; listed in signoff/pending
   * - W4
     - With vdd up and vccd at 0 V the rst shifter's node floats, so rsth and rsthb can both end low, which cuts the PMOS half and leaves the NMOS half pulling about 0.7 mA from the blocking capacitor.
     - medium
     - lvoff, a weak pull-up on vdd held low by an NMOS on vccd, pulls each shifter latch into its reset state (rsth high, hold low, cut low) while vccd is absent.
     - vccd_off at five corners and the crossings
     - met: 0.94 to 2.16 mV against 50 mV at five corners (signoff run on commit aa6fb05), 2.84 mV at worst over the 21 crossings
   * - W5
     - input_step used a 5 ns edge, which hides the follower loop's ringing.
     - low
     - A 0.2 ns edge.
     - input_step
     - met: 0.67 to 0.83% with a 0.2 ns edge (signoff run on commit aa6fb05)
   * - W6
     - README and datasheet gave 1 mApp into 600 ohm to 7 kohm and out at vref +/- 0.8 V.
     - low
     - Both state the compliance (1 mApp up to about 1.5 kohm at ss_hot, 1.2 Vpp into 7 kohm) and the range of out from the swing run.
     - documents
     - done
   * - W7
     - The 1.2 um met2 vdd track of the input stage carries about 1.4 mA, and capacitance-only extraction sees no drop.
     - to check
     - Every vdd and vss track worked from the drawn widths (sizing/supply_tracks.py); tracks with 1 mV or more widened.
     - design notes (Supply tracks)
     - done: every track under 1 mV (design notes, Supply tracks)
   * - M2
     - Entering hold at 10 kHz into 7 kohm freezes a trim ripple of 7.5 to 11.6 uA, which steps out by 52 to 85 mV.
     - high
     - slow cuts the loop gain by five (the trim gate leaves cd and follows it through a 1.10 pF plate) for the second 5 ms of the settle interval before hold, so the slower loop removes the ripple that the cut froze.
     - hold_shift and hold_shift_600 at five corners and the crossings, eight phases; the planted fault latch_set_by_hold_only
     - met: 8.4 to 19.3 mV into 7 kohm and 1.7 to 2.8 mV into 600 ohm (signoff run on commit aa6fb05), 19.3 mV at worst over the 21 crossings; the fault latch_set_by_hold_only reads 34.6 mV (fs_hot) to 82.7 mV (ff_cold) on a copy
   * - M4
     - A hold row on \|Zout\| at 100 kHz would fail inside both budgets, and the plan ran the hold rows only at the locked corners.
     - medium
     - The row is 1/Re(1/Zout) between 10 and 50 kHz, and the hold rows run at the crossings, where a miss is listed.
     - rout_hold at the crossings
     - see W2

Review of the mode Hold as landed
---------------------------------

The landed Hold was read as a whole, and the suspected cases were simulated on the schematic at the five corners, except H7, which came later from a run on the extracted top cell. Cases marked refuted keep the figure that refuted them. Status figures come from ``signoff run signoff/bedeit.toml`` on commit aa6fb05 and ``make crossings`` on the same commit, on the extracted leaves, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - slow and hold fall together with rst low: the trim gate rejoins cd after the slow loop has moved cd by 0.24 to 0.62 V, and out steps by -135 to -398 mV into 7 kohm.
     - high
     - cut is a set-reset latch on vccd in the clamp, set by slow or hold and cleared only by rst, reset first.
     - mode_exit and mode_exit_600 (hold_shift bench) at five corners and the crossings; clamp_op; the fault cut_without_latch (105.5 to 216.8 mV on a copy)
     - met: 6.9 to 17.1 mV into 7 kohm, 0.75 to 1.03 mV into 600 ohm; 17.2 mV at worst over the 21 crossings
   * - H2
     - The slow loop's margin had no row, and a 1e11 ohm resistor across the open cut switch reads about 15 deg low.
     - medium
     - Row servo_pm_slow, with a 1e12 H inductor across the switch for the DC path.
     - servo_pm_slow at 600 ohm, 1 kohm and 7 kohm, five corners and the crossings
     - met: 55.7 deg worst (fs_hot, 600 ohm); 54.6 deg over the 21 crossings
   * - H3
     - Magic segfaults in the top cell's DRC in about one run of four.
     - high
     - Pending row bedeit_top:drc with a reason that starts with 'tool:'; the leaves' Magic DRC and the KLayout deck on the top stand in.
     - signoff/pending
     - listed
   * - H4
     - The settle rows ran with slow and hold low, while the sequencer raises slow 5 ms after release.
     - low
     - settle raises slow at 6 ms (release at 1 ms) and reads the final level at 141 ms, five slow-loop time constants at fs_hot.
     - settle, settle_mismatch, drive_offset
     - met: settle 3.2 mV worst, settle_mismatch 2.8 mV and drive_offset -11.9 to 11.8 mV over 20 samples at tt; drive_offset -24.2 to 11.8 mV over the 100 samples of make mismatch. On commit ab6e4bc drive_offset read -68.8 mV in sample 8 and on commit c2bdaf6 -30.55 mV in fs_hot sample 50 of make mismatch, where the slow loop ran out of the OTA's range; the coupling plate grew from 0.47 to 0.91 and then to 1.10 pF (design notes, The slow loop's reach and The OTA's range at 3.0 V, 85 C)
   * - H5
     - Refuted: the boost loop of the PMOS output cascode has 79 to 87 deg of margin, and the hold bench agrees with a direct transient.
     - none
     - none
     - none
     - refuted
   * - H6
     - With out open and the servo running, a small kick grows into an oscillation near 130 kHz (1.5 to 2.3 Vpp at tt, ss_cold and ff_cold), because the servo's loss at the tank's resonance is negative.
     - high
     - The excess phase comes from the OTA's mirror pole near 120 kHz. A series R-C damper from out (1.9 pF, 1 Mohm) returned to vref through a switch on run adds about 0.6 uS near the resonance and opens in hold.
     - open_out and open_out_slow at five corners and the crossings; the fault no_output_damper (1529 to 2270 mV on a copy)
     - met: 0 mV with slow low and at most 0.008 mV with slow high; 0.011 mV over the 21 crossings
   * - H7
     - out drifts in hold, so a short reset after a long hold misses 10 ms settling.
     - medium
     - Hold bounded to 3.2 ms before a short reset, with a 0.5 s reset after longer holds (datasheet, README).
     - hold_shift, the model's frame record
     - documented
