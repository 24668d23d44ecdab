# Crossings, mismatch and recorded runs

CI holds every row of the specification at the five locked corners (tt, ss_hot, ss_cold, ff_cold, fs_hot). The specification's ranges allow more than that: supply from 3.0 to 3.6 V, -20 to 85 C, skewed process, resistors and capacitors on either side of the transistors, and vccd from 1.62 to 1.98 V. We cover the rest of that range with three configurations of our own in crossings/, which CI does not run because they are long. Each is one make target, and each leaves report.json, spec/table.md and spec/values.csv in its folder under build/signoff/.

| Target | Configuration | What it runs | Wall time | CPU time |
|---|---|---|---|---|
| `make crossings` | crossings/crossings.toml | the short benches and the block benches at 21 crossings | 236 s | 639 s |
| `make mismatch` | crossings/mismatch.toml | drive, thd_1mhz, thd_10mhz, settle and dc_error with 50 mismatch samples at tt and fs_hot | 381 s | 1060 s |
| `make recorded` | crossings/recorded.toml | the long runs that the design review asked for | 991 s | 2701 s |

Times are for `-j 3` (the default of the targets) on an 8-core machine that other jobs may have been using at the same time. The rows that fail are listed in signoff/pending, so `make crossings` and `make mismatch` end in SIGNOFF OPEN, and `make recorded` ends in SIGNOFF PASS.

Every figure below comes from the schematic (kit models, estimated wire loads, no layout extracted) at commit ed5637e, whose cells are those of commit d7970a0. The runs must be made again once the input and output stages change and once the layout is extracted.

## Crossings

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

fs_hot_3v0_rc_high is the locked corner fs_hot again. The driver rows carry the specification's limits, copied from the locked rows. dc_error keeps its 20 mismatch samples at every crossing. The block rows are bounded by the block budgets of the design. No bench was left out.

### Driver rows

| Row | Limit | Worst | Where |
|---|---|---|---|
| drive | 0.75 to 1.25 mApp | 1.267 mApp (least 0.794) | sf_cold_3v6_rc_low, **missed** |
| thd_1mhz | at most -40 dB | -37.2 dB | fs_hot_3v0_rc_high, **missed** |
| thd_10mhz | at most -34 dB | -36.3 dB | fs_hot_3v0_rc_high |
| thd_10mhz_stretch | at most -40 dB (stretch) | -36.3 dB | fs_hot_3v0_rc_high, missed |
| swing | at least 1.2 Vpp | 1.167 Vpp | ss_hot_3v0_rc_low, **missed** |
| swing_stretch | at least 1.6 Vpp (stretch) | 1.167 Vpp | ss_hot_3v0_rc_low, missed |
| zout_1mhz | at least 50 kohm | 121 kohm | ss_hot_3v0_rc_low |
| zout_10mhz | at least 5 kohm | 23.4 kohm | ss_hot_3v0_rc_low |
| settle | at most 50 mV | 0.83 mV | sf_hot_3v0_rc_high |
| drive_offset | -30 to 30 mV | -5.1 mV | sf_hot_3v0_rc_high |
| dc_error, 20 samples | at most 30 mV | 12.6 mV | sf_hot_3v0_rc_high, sample 6 |
| servo_pm | at least 50 deg | 70.0 deg | fs_hot_3v6_rc_high, 600 ohm |
| servo_error_10k | at most 1% | 0.70% | sf_cold_3v6_rc_low, 7 kohm |
| servo_error_imbalance | at most 1% | 0.77% | sf_cold_3v6_rc_low, -25 uA, 7 kohm |
| input_step | at most 20% | 0.043% | sf_hot_3v6_rc_low |
| startup | 5 to 40 uA | 14.7 uA (greatest 28.2) | ff_cold_3v6_rc_high |

### Block rows

| Row | Bench | Bound | Worst | Where |
|---|---|---|---|---|
| bias_current | bias_op | 10 to 40 uA | 14.7 uA (greatest 28.2) | ff_cold_3v6_rc_high |
| bias_startup_off | bias_op | at most 10 nA | 1e-11 nA | sf_hot_3v6_rc_high |
| clamp_ron | clamp_op | at most 2 kohm | 1.36 kohm | ss_cold_3v0_rc_high_vccd_1v98 |
| clamp_cout_off | clamp_op | at most 200 fF | 33.7 fF | ss_hot_3v0_rc_low |
| clamp_rsth_high, clamp_rsthb_high | clamp_op | at least 2.7 V | 3.0 V (vdd) | every 3.0 V crossing |
| servo_ota_linearity | servo_ota | at most 5% | 4.33% | ss_cold_3v0_rc_low |
| servo_ota_pair_margin | servo_ota | at least 0 mV | 171 mV | sf_hot_3v0_rc_high |
| servo_ota_tail_margin | servo_ota | at least 0 mV | 121 mV | sf_cold_3v0_rc_high |
| servo_ota_load_margin | servo_ota | at least 0 mV | 148 mV | fs_hot_3v6_rc_high |
| servo_ro_cd | servo_ota | at least 15 ms | 15.7 ms | ss_cold_3v0_rc_low |
| servo_fc_7k | servo_loop | 400 to 1400 Hz | 1319 Hz (least 511) | sf_cold_3v6_rc_low |
| servo_excess_pole | servo_loop | at least 100 kHz | 373 kHz | sf_hot_3v0_rc_high |
| trim_source_end | servo_trim | at least 25 uA at trim | 58.9 uA | sf_hot_3v0_rc_high |
| trim_sink_end | servo_trim | at most -25 uA at trim | -30.1 uA | fs_cold_3v6_rc_high |

The level shifter toggled at every crossing, including 3.6 V against 1.62 V and 3.0 V against 1.98 V.

### Failing cases

These stay as rows of crossings/crossings.toml and are listed in signoff/pending under crossings:spec.

- **drive above 1.25 mApp at sf with resistors low:** 1.254 mApp at sf_cold_3v0_rc_low, 1.267 mApp at sf_cold_3v6_rc_low and 1.263 mApp at sf_hot_3v6_rc_low. Rx is at its low end there and the mirror gain at its high end (the review's V2).
- **thd_1mhz at fs, 85 C, resistors high:** -37.2 dB at fs_hot_3v0_rc_high and -38.0 dB at fs_hot_3v6_rc_high. This is the input stage's window at the lowest pfet threshold (the review's V1). thd_10mhz meets its row there (-36.3 and -36.8 dB) but misses the stretch row.
- **swing below 1.2 Vpp at ss_hot_3v0_rc_low:** 1.167 Vpp. Every crossing at 85 C, 3.0 V with resistors low is near the limit (sf 1.221, fs 1.211, ff 1.263 Vpp), and misses the stretch row. THD is already 0.44% at 0.72 Vpp there, so the current compresses gradually rather than clipping. The low-frequency output resistance (the review's V3) is a likely cause, but we have not analysed it.

## Mismatch

With `samples = N`, signoff runs the bench once for each of the seeds 1 to N with the kit's mismatch switch on and its process variation off, at the row's corners (at tt where a row names none), and every sample must hold. The seeds are the same for every bench and corner, so sample 31 of dc_error and sample 31 of settle have the same devices.

crossings/mismatch.toml runs 50 samples at tt and at fs_hot with the specification's limits. drive_tt holds its typical limit over the samples at tt.

| Row | Limit | Worst at tt | Worst at fs_hot |
|---|---|---|---|
| drive_tt | 0.95 to 1.05 mApp | 1.030 mApp (sample 26), least 0.981 (sample 21) | |
| drive | 0.75 to 1.25 mApp | as drive_tt | 0.780 mApp (sample 21) |
| thd_1mhz | at most -40 dB | -51.7 dB (sample 50) | -35.7 dB (sample 43), **missed in all 50 samples** |
| thd_10mhz | at most -34 dB | -48.1 dB (sample 50) | -34.8 dB (sample 43) |
| dc_error | at most 30 mV | 15.8 mV (sample 31) | 16.5 mV (sample 31) |
| settle | at most 50 mV | 1.38 mV (sample 31) | 2.51 mV (sample 31) |
| drive_offset | -30 to 30 mV | -15.9 mV (sample 31) | -16.7 mV (sample 31) |

thd_1mhz at fs_hot spreads from -39.0 to -35.7 dB over the samples, so mismatch takes up to 1.5 dB more than the nominal -37.2 dB. thd_10mhz at fs_hot keeps only 0.8 dB in its worst sample. The failing row is listed in signoff/pending as mismatch:spec:thd_1mhz.

## Recorded runs

crossings/recorded.toml holds the long runs that the design review asked for (R2 and R3). Each is a row with its limit, so a miss shows as a failed row. The first reset runs at tt with 20 mismatch samples, and the other two at the five locked corners.

| Run | Deck | Limit | Result | Where |
|---|---|---|---|---|
| Settling after a first reset of 0.5 s that charges the 10 uF from 0 V, 10 kHz at 1 mApp into 600 ohm, 20 samples | settle_first_reset.sp (bench first_reset) | at most 50 mV, 10 ms after release | 0.90 mV | tt, sample 4 |
| DC level 45 ms after that release | same | -30 to 30 mV | -10.3 mV (greatest 8.6) | tt, sample 4 |
| Release from a first reset of 0.5 s into 7 kohm, 10 kHz at 0.15 mApp (1.05 Vpp at out) | settle_first_reset.sp (bench release_7k) | at most 50 mV, 10 ms after release | 0.011 mV | ss_cold |
| DC shift of out while driving 1.2 Vpp at 100 kHz into 7 kohm, 200 ms after the signal starts, against the level without signal | dc_shift.sp | under 10 mV either way | -0.82 mV | ss_cold |

All four rows are met. Notes on the runs:

- The first reset holds rst high for 0.5 s with the blocking capacitor starting at 0 V (the deck stops if it does not), and the input sine runs throughout, as it would under the sequencer. At 600 ohm the capacitor has reached vref by release (the deck prints block_release_mv, which reads 0 in every sample), and every sample gives the figures of the short settle bench with the same seed to within 0.00001 mV (settle_mismatch and drive_offset below). At 7 kohm the capacitor is still 2.8 to 3.4 mV below vref at release, but the loop holds out at vref through the tissue resistor while the capacitor charges, so the DC level of out moves by at most 0.011 mV between 10 ms and 350 ms after release. The final value at 7 kohm is read 350 ms after release, five times the slow loop pole 1/(Rtissue Cblock).
- The time step is at most 1 us over the whole 0.5 s, since the input sine runs during the reset too. Only out, vref, rst, the blocking capacitor and the load current are saved, and only from 10 ms before release, which keeps each waveform at 5 MB. One sample takes about 65 s of one core at 600 ohm and 76 s at 7 kohm.
- The DC-shift run starts from the operating point, where the servo has settled without signal, and steps at 0.1 us (100 points a period). The input is scaled by a short run for 1.2 Vpp at out, and out reached 1.193 to 1.200 Vpp. Between 100 ms and 200 ms after the start the shift still moved by up to 0.021 mV (ss_cold), which is far below the limit. One run takes about 3.5 minutes of one core.

## Project rows in the sign-off configuration

signoff/bedeit.toml carries three rows of our own beside the locked ones, and CI runs them. All three are met at the locked corners. The figures are from `signoff run signoff/bedeit.toml -j 3` at commit ed5637e on the schematic, which took 92 s of wall time (255 s of CPU).

| Row | Bench | Limit | Worst | Where |
|---|---|---|---|---|
| settle_mismatch | settle, 20 samples at tt | at most 50 mV | 0.90 mV | tt, sample 4 |
| drive_offset | settle (final_offset_mv), 20 samples at tt | -30 to 30 mV | -10.3 mV (greatest 8.6) | tt, sample 4 |
| servo_error_imbalance | servo_imbalance, 600 ohm and 7 kohm, +25 and -25 uA | at most 1% | 0.68% (0.61% without imbalance) | ff_cold, -25 uA, 7 kohm |

The servo_imbalance deck puts a kit resistor (res_high_po) at the trim node, from vdd for a positive imbalance and to ground for a negative one. Its length is searched at each corner for 12.5 uA, which the NMOS half copies twice, so the two halves differ by 25 uA at out (the deck prints imbalance_out_ua, which lay within 0.0002 uA of 25 uA either way in every run). The servo takes that current off its trim source, and gm5 moves with it. A negative imbalance (the NMOS half weaker) raises the trim current and the loop gain, and gives the larger error.
