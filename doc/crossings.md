# Crossings, mismatch and recorded runs

CI holds every row of the specification at the five locked corners (tt, ss_hot, ss_cold, ff_cold, fs_hot). The specification's ranges allow more than that: supply from 3.0 to 3.6 V, -20 to 85 C, skewed process, resistors and capacitors on either side of the transistors, and vccd from 1.62 to 1.98 V. We cover the rest of that range with configurations of our own in crossings/, which CI does not run because they are long. Each target leaves report.json, spec/table.md and spec/values.csv in its folder under build/signoff/.

| Target | Configuration | What it runs | Wall time |
|---|---|---|---|
| `make crossings` | crossings/crossings.toml, crossings/crossings_schematic.toml | the driver benches and the block benches at 21 crossings | 89 min and 1 min on commit aa6fb05 (`-j 3`) |
| `make mismatch` | crossings/mismatch.toml | drive, thd_1mhz, thd_10mhz, settle and dc_error with 50 mismatch samples at tt and fs_hot, and the hold rows and vccd_off with 10 or 20 at tt | 119 min on commit aa6fb05 (`-j 3`) |
| `make recorded` | crossings/recorded.toml | the long runs that the design review asked for | 52 min |

Times are for `-j 4` on the 8-core machine, with two targets running at once. Start two targets from one make call (`make -j 2 crossings mismatch JOBS=4`): each depends on `make layout`, and two make calls at once write the same device cells in build/gds/devices and fail (design notes, Benches and simulator).

Every figure comes from the drawn leaves, extracted with capacitance only and wired by the top schematic, except the rows of crossings/crossings_schematic.toml, which come from the schematics. The sections on the final circuit name their commit; the sections on earlier commits and the recorded runs come from commit 9b1b91d and were not run again.

## Crossings on the final circuit

`make crossings` ran on commit aa6fb05 (build/signoff/crossings and build/signoff/crossings_schematic, `-j 3`, beside `make mismatch` at `-j 3` and `signoff run signoff/bedeit.toml` at `-j 2`). crossings/crossings.toml took 89 min of wall time on the extracted leaves and ended SIGNOFF PASS, with every row met at all 21 crossings. The swing stretch row is missed at the four 85 C, 3.0 V, resistors-low crossings (1.503 to 1.537 Vpp), which stand in signoff/pending as swing_stretch_crossings. crossings/crossings_schematic.toml ended SIGNOFF PASS in 1 min.

The run before, on commit c2bdaf6 with the 0.91 pF coupling plate, gave the same figures except on the rows that the slow loop and hold decide: hold_shift 16.9 mV and mode_exit 15.6 mV at worst, servo_pm_slow 54.3 deg, settle 4.72 mV, drive_offset -7.93 mV, rout_hold 1035 kohm, open_out 0.014 mV, and dc_error 12.3 mV (ss_cold_3v0_rc_low, sample 3). There crossings/crossings_schematic.toml first stopped in servo_ota on every crossing, because the bench still gave the integrator cell the port list it had before hold (six nodes, without run). With run on vdd it then missed servo_ro_cd (11.66 ms at ss_cold_3v0_rc_low, 11 of 21 below 15 ms): since hold, four of the sixteen Cd plates sit in the servo cell on the trim gate, and the bench drove the integrator cell alone with twelve. The bench now adds the four gate plates at the OTA's output, as the closed cut switch does while the servo runs (commit 01982ed, which changes only that bench). On commit 5d68ba0 the same run with run on vdd read 11.69 ms, so the circuit change did not move it.

| Row | Limit | Worst | Where |
|---|---|---|---|
| drive | 0.75 to 1.25 mApp | 1.211 mApp (least 0.847) | ss_cold_3v0_rc_low (fs_hot_3v0_rc_high) |
| thd_1mhz | at most -40 dB | -57.7 dB | sf_cold_3v6_rc_high |
| thd_10mhz | at most -34 dB (stretch -40 dB) | -45.0 dB | fs_cold_3v0_rc_high |
| swing | at least 1.2 Vpp (stretch 1.6 Vpp) | 1.503 Vpp, stretch missed at four | fs_hot_3v0_rc_low |
| zout_1mhz | at least 50 kohm | 197.3 kohm | fs_hot_3v0_rc_low |
| zout_10mhz | at least 5 kohm | 23.8 kohm | fs_hot_3v0_rc_low |
| rout_hold | at least 500 kohm | 1039 kohm | ss_hot_3v0_rc_low |
| hold_vector_10k | at most 1.5% | 0.64% | ss_hot_3v0_rc_low |
| hold_thd_10k | at most -40 dB | -59.1 dB | sf_cold_3v6_rc_high |
| hold_shift, 600 ohm and 7 kohm | at most 30 mV | 19.3 mV | fs_cold_3v6_rc_low, 7 kohm |
| mode_exit, 600 ohm and 7 kohm | at most 30 mV | 17.2 mV | sf_cold_3v6_rc_low, 7 kohm |
| open_out, slow low and high | at most 1 mV | 0.011 mV | fs_hot_3v6_rc_low, slow high |
| vccd_off | at most 50 mV | 2.84 mV | fs_hot_3v6_rc_high |
| settle | at most 50 mV | 3.92 mV | fs_hot_3v6_rc_low |
| drive_offset | -30 to 30 mV | -7.27 mV | sf_hot_3v6_rc_high |
| dc_error, 20 samples | at most 30 mV | 11.8 mV | sf_hot_3v0_rc_high, sample 20 |
| servo_pm | at least 50 deg | 69.2 deg | fs_hot_3v6_rc_high, 600 ohm |
| servo_pm_slow | at least 50 deg | 54.6 deg | fs_hot_3v6_rc_high, 600 ohm |
| servo_error_10k | at most 1% | 0.67% | sf_cold_3v6_rc_low, 7 kohm |
| servo_error_imbalance | at most 1% | 0.73% | sf_cold_3v6_rc_low, -25 uA, 7 kohm |
| input_step | at most 20% | 0.90% | sf_cold_3v6_rc_high |
| startup | 5 to 40 uA | 14.7 uA (greatest 28.3) | ff_cold_3v6_rc_high |
| clamp levels, edges, state without vccd, static current (clamp rows) | as in signoff/clamp.toml | 100%, 0 extra edges, 100%, 0.96 uA | every crossing; ff_cold_3v6_rc_high for the current |
| clamp_ron | at most 2 kohm | 1.36 kohm | ss_cold_3v0_rc_high_vccd_1v98 |
| clamp_cout_off | at most 200 fF | 49.7 fF | ss_hot_3v0_rc_low |
| servo_fc_7k | 400 to 1400 Hz | 485 Hz (greatest 1249) | fs_hot_3v0_rc_high |
| servo_excess_pole | at least 100 kHz | 405 kHz | fs_cold_3v0_rc_low |
| trim_source_end, trim_sink_end | at least 25 uA, at most -25 uA | 59.0 uA, -30.1 uA | sf_hot_3v0_rc_high, fs_cold_3v6_rc_high |
| stage_margin (schematic) | at least 100 mV | 103.8 mV | ss_cold_3v0_rc_low |
| servo_ota_linearity (schematic) | at most 5% | 4.33% | ss_cold_3v0_rc_low |
| servo_ota pair, tail, load margins (schematic) | at least 0 mV | 171, 121, 147 mV | sf_hot_3v0_rc_high, sf_cold_3v0_rc_high, fs_hot_3v6_rc_high |
| servo_ro_cd (schematic, sixteen plates) | at least 15 ms | 15.5 ms | ss_cold_3v0_rc_low |

The earlier partial run on commit ab6e4bc missed hold_shift at four 3.0 V, resistors-low crossings (42.1 mV at sf_hot_3v0_rc_low) and mode_exit at two (39.9 mV). The cause and the change to the servo are in the design notes (Hold: cd pulled toward the pair in hold, and The slow loop's reach); on this circuit sf_hot_3v0_rc_low reads 17.0 mV and 15.4 mV. rout_hold and hold_vector_10k moved the other way (1270 kohm and 0.51% at worst on commit ab6e4bc, 1039 kohm and 0.64% here), for the reason in the design notes (Output resistance in hold fell with the steering).

## Crossings on earlier commits

The crossings are named process, temperature (cold is -20 C, hot is 85 C), supply, and the side of the resistors and capacitors. vccd is 1.62 V in all but the last one.

| Crossings | Process | vdd | Temperature | res and cap | vccd |
|---|---|---|---|---|---|
| sf_cold_3v0_rc_high ... sf_hot_3v6_rc_low (8) | sf | 3.0, 3.6 V | -20, 85 C | high, low | 1.62 V |
| fs_cold_3v0_rc_high ... fs_hot_3v6_rc_low (8) | fs | 3.0, 3.6 V | -20, 85 C | high, low | 1.62 V |
| ff_hot_3v0_rc_low | ff | 3.0 V | 85 C | low | 1.62 V |
| ss_hot_3v0_rc_low | ss | 3.0 V | 85 C | low | 1.62 V |
| ss_cold_3v0_rc_low | ss | 3.0 V | -20 C | low | 1.62 V |
| ff_cold_3v6_rc_high | ff | 3.6 V | -20 C | high | 1.62 V |
| ss_cold_3v0_rc_high_vccd_1v98 | ss | 3.0 V | -20 C | high | 1.98 V |

fs_hot_3v0_rc_high is the locked corner fs_hot again. The driver rows carry the specification's limits, copied from the locked rows. dc_error keeps its 20 mismatch samples at every crossing. The block rows are bounded by the block budgets of the design. No bench was left out. servo_ota and the headroom bench read device operating points by instance name, which the extracted leaves do not keep, so they run on the schematics in crossings/crossings_schematic.toml over the same crossings (crossings/corners.toml).

### Driver rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| drive | 0.75 to 1.25 mApp | 1.205 mApp (least 0.843) | sf_cold_3v6_rc_low (fs_hot_3v0_rc_high) |
| thd_1mhz | at most -40 dB | -55.8 dB | ss_hot_3v0_rc_low |
| thd_10mhz | at most -34 dB (stretch -40 dB) | -43.9 dB | sf_cold_3v0_rc_high |
| swing | at least 1.2 Vpp (stretch 1.6 Vpp) | 1.274 Vpp, stretch missed | ss_hot_3v0_rc_low |
| zout_1mhz | at least 50 kohm | 151.5 kohm | fs_hot_3v0_rc_low |
| zout_10mhz | at least 5 kohm | 19.4 kohm | fs_hot_3v0_rc_low |
| zout_peak (own row) | at least 500 kohm | 411.7 kohm, **missed at four crossings** | ss_hot_3v0_rc_low |
| settle | at most 50 mV | 0.87 mV | sf_hot_3v0_rc_high |
| drive_offset | -30 to 30 mV | -5.0 mV | sf_hot_3v0_rc_high |
| dc_error, 20 samples | at most 30 mV | 17.3 mV | sf_hot_3v0_rc_high, sample 19 |
| servo_pm | at least 50 deg | 69.0 deg | fs_hot_3v6_rc_high, 600 ohm |
| servo_error_10k | at most 1% | 0.58% | sf_cold_3v6_rc_low, 7 kohm |
| servo_error_imbalance | at most 1% | 0.64% | sf_cold_3v6_rc_low, -25 uA, 7 kohm |
| input_step | at most 20% | 0.079% | sf_cold_3v6_rc_high |
| startup | 5 to 40 uA | 14.7 uA (greatest 28.3) | ff_cold_3v6_rc_high |

### Block rows

| Row | Bench | Bound | Worst | Where |
|---|---|---|---|---|
| bias_current | bias_op | 10 to 40 uA | 14.7 uA (greatest 28.3) | ff_cold_3v6_rc_high |
| bias_startup_off | bias_op | Vgs of the start-up device from -3.6 V to 0 V | -738 mV | sf_hot_3v6_rc_high |
| clamp_ron | clamp_op | at most 2 kohm | 1.36 kohm | ss_cold_3v0_rc_high_vccd_1v98 |
| clamp_cout_off | clamp_op | at most 200 fF | 49.4 fF | ss_hot_3v0_rc_low |
| clamp_rsth_high, clamp_rsthb_high | clamp_op | at least 2.7 V | 3.0 V (vdd) | every 3.0 V crossing |
| servo_fc_7k | servo_loop | 400 to 1400 Hz | 1253 Hz (least 487) | sf_cold_3v6_rc_low |
| servo_excess_pole | servo_loop | at least 100 kHz | 319 kHz | sf_hot_3v0_rc_high |
| trim_source_end | servo_trim | at least 25 uA at trim | 59.0 uA | sf_hot_3v0_rc_high |
| trim_sink_end | servo_trim | at most -25 uA at trim | -30.1 uA | fs_cold_3v6_rc_high |
| stage_margin (schematic) | headroom | at least 100 mV | 103.6 mV | ss_cold_3v0_rc_low |
| servo_ota_linearity (schematic) | servo_ota | at most 5% | 4.33% | ss_cold_3v0_rc_low |
| servo_ota pair, tail, load margins (schematic) | servo_ota | at least 0 mV | 171, 121, 148 mV | sf_hot_3v0_rc_high, sf_cold_3v0_rc_high, fs_hot_3v6_rc_high |
| servo_ro_cd (schematic) | servo_ota | at least 15 ms | 15.6 ms | ss_cold_3v0_rc_low |

The level shifter toggled at every crossing, including 3.6 V against 1.62 V and 3.0 V against 1.98 V.

### Failing cases

- **zout_peak at 85 C, 3.0 V with resistors low:** 411.7 kohm at ss_hot_3v0_rc_low, 419.8 at fs_hot_3v0_rc_low, 444.0 at sf_hot_3v0_rc_low and 448.7 at ff_hot_3v0_rc_low. The PMOS half sets the output resistance there, and the low bias resistor raises every branch current by about 38%. The attempts are in the design notes (Output stage) and in signoff/pending, where the row stands as crossings:spec:zout_peak.

The first run of these targets, on the first cut's schematic, failed drive (1.267 mApp at sf_cold_3v6_rc_low), thd_1mhz (-37.2 dB at fs_hot_3v0_rc_high, -35.7 dB in the worst of 50 samples) and swing (1.167 Vpp at ss_hot_3v0_rc_low). The second cut meets all three at every crossing and sample.

## Mismatch on the final circuit

`make mismatch` ran on commit aa6fb05 (build/signoff/mismatch, `-j 3`, beside `make crossings` and `signoff run signoff/bedeit.toml`) and took 119 min of wall time. Every row is met over the 100 samples. The run ended SIGNOFF FAIL only because the pending row mismatch:spec:drive_offset had nothing left under it, and it was removed.

| Row | Limit | Worst at tt | Worst at fs_hot |
|---|---|---|---|
| drive_tt | 0.95 to 1.05 mApp | 1.023 mApp (sample 3), least 0.986 (sample 8) | |
| drive | 0.75 to 1.25 mApp | as drive_tt | 0.831 mApp (sample 8) |
| thd_1mhz | at most -40 dB | -55.7 dB (sample 45) | -57.5 dB (sample 45) |
| thd_10mhz | at most -34 dB | -45.8 dB (sample 15) | -45.8 dB (sample 15) |
| dc_error | at most 30 mV | 13.0 mV (sample 48) | 13.8 mV (sample 48) |
| settle | at most 50 mV | 2.82 mV (sample 46) | 4.95 mV (sample 48) |
| drive_offset | -30 to 30 mV | -17.8 mV (sample 48), greatest 11.8 | -24.2 mV (sample 48), greatest 11.3 |
| rout_hold, 20 samples | at least 500 kohm | 1868 kohm (sample 4) | |
| hold_vector_10k, 20 samples | at most 1.5% | 0.39% (sample 4) | |
| hold_shift, 10 samples, 7 kohm | at most 30 mV | 12.8 mV (sample 1) | |
| vccd_off, 20 samples | at most 50 mV | 1.83 mV (sample 18) | |

The run before, on commit c2bdaf6 with the 0.91 pF coupling plate (101 min at `-j 4`), missed drive_offset in fs_hot sample 50. That sample's level read -14.1 mV at 6 ms, when slow rises, -19.4 mV at 11 ms and -25.7 mV from 40 to 80 ms, and then drifted to -30.55 mV at 141 ms, because the slow loop took cd to the top of the OTA's range (design notes, Hold: The OTA's range at 3.0 V, 85 C). The same sample's deck with the larger plate read -23.0 mV. In the run above the layout change put the extracted servo's devices in another order, so sample 50 draws other mismatch (-12.2 mV), and sample 48 is now the worst. In that run drive, THD, rout_hold, hold_vector_10k and vccd_off read as above to within 1.4%; dc_error read 15.2 and 15.5 mV (sample 50 at tt and fs_hot), settle 2.86 mV (tt, sample 11) and 11.2 mV (fs_hot, sample 50), and hold_shift 11.3 mV.

## Mismatch on earlier commits


With `samples = N`, signoff runs the bench once for each of the seeds 1 to N with the kit's mismatch switch on and its process variation off, at the row's corners, and every sample must hold. The seeds are the same for every bench and corner, so sample 19 of dc_error and sample 19 of settle have the same devices.

crossings/mismatch.toml runs 50 samples at tt and at fs_hot with the specification's limits. drive_tt holds its typical limit over the samples at tt. Every row is met.

| Row | Limit | Worst at tt | Worst at fs_hot |
|---|---|---|---|
| drive_tt | 0.95 to 1.05 mApp | 1.024 mApp (sample 16), least 0.986 (sample 8) | |
| drive | 0.75 to 1.25 mApp | as drive_tt | 0.830 mApp (sample 8) |
| thd_1mhz | at most -40 dB | -56.3 dB (sample 25) | -55.1 dB (sample 25) |
| thd_10mhz | at most -34 dB | -45.9 dB (sample 42) | -46.2 dB (sample 42) |
| dc_error | at most 30 mV | 14.8 mV (sample 19) | 15.3 mV (sample 19) |
| settle | at most 50 mV | 1.54 mV (sample 19) | 2.43 mV (sample 38) |
| drive_offset | -30 to 30 mV | -14.9 mV (sample 19) | -15.4 mV (sample 19) |

## Recorded runs

crossings/recorded.toml holds the long runs that the design review asked for (R2 and R3). Each is a row with its limit, so a miss shows as a failed row. The first reset runs at tt with 20 mismatch samples, and the other two at the five locked corners.

| Run | Deck | Limit | Result | Where |
|---|---|---|---|---|
| Settling after a first reset of 0.5 s that charges the 10 uF from 0 V, 10 kHz at 1 mApp into 600 ohm, 20 samples | settle_first_reset.sp (bench first_reset) | at most 50 mV, 10 ms after release | 1.54 mV | tt, sample 19 |
| DC level 45 ms after that release | same | -30 to 30 mV | -14.9 mV (greatest 5.2) | tt, sample 19 |
| Release from a first reset of 0.5 s into 7 kohm, 10 kHz at 0.15 mApp (1.05 Vpp at out) | settle_first_reset.sp (bench release_7k) | at most 50 mV, 10 ms after release | 0.009 mV | ss_cold |
| DC shift of out while driving 1.2 Vpp at 100 kHz into 7 kohm, 200 ms after the signal starts, against the level without signal | dc_shift.sp | under 10 mV either way | -2.67 mV | ss_cold |

All four rows are met. In the run of `make recorded` the DC-shift runs ran out of memory at four corners, because the deck lost its save list at `reset` and kept every node of the extracted leaves. After the fix (commit d1ef5a3) the DC-shift row was run alone with `signoff sim crossings/recorded.toml dc_shift -j 5`, which took 15 minutes, and the table gives that run. The shift moved by less than 0.03 mV between 100 ms and 200 ms at every corner, and out reached 1.193 to 1.200 Vpp.

Notes on the runs:

- The first reset holds rst high for 0.5 s with the blocking capacitor starting at 0 V (the deck stops if it does not), and the input sine runs throughout, as it would under the sequencer. At 600 ohm the capacitor has reached vref by release (the deck prints block_release_mv, which reads 0 in every sample), and every sample gives the figures of the short settle bench with the same seed to within 0.00001 mV (the rows settle_mismatch and drive_offset of signoff/bedeit.toml). At 7 kohm the capacitor is still a few mV below vref at release (2.8 to 3.4 mV in the first run on the schematic), but the loop holds out at vref through the tissue resistor while the capacitor charges. The final value at 7 kohm is read 350 ms after release, five times the slow loop pole 1/(Rtissue Cblock).
- The time step is at most 1 us over the whole 0.5 s, since the input sine runs during the reset too. Only out, vref, rst, the blocking capacitor and the load current are saved, and only from 10 ms before release, which keeps each waveform at 5 MB. On the schematic one sample took about 65 s of one core at 600 ohm and 76 s at 7 kohm. With the extracted leaves the whole target took 52 minutes at `-j 4`.
- The DC-shift run starts from the operating point, where the servo has settled without signal, and steps at 0.1 us (100 points a period). The input is scaled by a short run for 1.2 Vpp at out. One run took about 3.5 minutes of one core on the schematic, and more than the 20 minutes first allowed with the extracted leaves.

