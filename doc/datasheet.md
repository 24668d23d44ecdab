# bedeit current driver

bedeit drives a sinusoidal current into tissue for an electrical impedance tomography front end on SKY130. A differential input sine becomes a load current of 1 mApp, with THD below 1% from 10 kHz to 10 MHz, pushed through an off-chip 10 uF blocking capacitor into 600 ohm to 7 kohm of tissue. The current is 1 mApp up to the compliance, about 1.5 kohm at the slow hot corners, and out swings 1.2 Vpp into 7 kohm (0.17 mApp) at every corner. The driver is a differential-input current conveyor on g5v0d10v5 devices at 3.3 V. Two flipped source followers copy the inputs onto the ends of Rx, and the Rx current is mirrored into a wide-swing cascode output whose PMOS and NMOS halves push and pull. A DC servo holds the high-impedance output at vref, and a reset clamp ties the output to vref while rst is high. The servo can be held during measurement (pin hold), after a spell at a sixth of its loop gain (pin slow), so that the current into the tissue does not depend on the load through the servo. Every device on the 3.3 V supply is a g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor, and only the input buffers of rst, hold and slow use 1.8 V devices.

The nominal transconductance is 2 mS, set by Rx (1.96 kohm) and an output mirror ratio (alpha) of 2. The noise bench reads 2.004 mS at 1 MHz into 1 kohm at tt on the extracted leaves.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.62 to 1.98 V | input buffers of rst, hold and slow |
| vss | ground | 0 V | common ground |
| vinp, vinn | input | common mode vdd - 2.4 V, 0.5 Vpp differential for 1 mApp | input sine |
| vref | input | vdd/2 | output DC level |
| rst | input | 1.8 V logic | high cuts the output off and holds out at vref |
| hold | input | 1.8 V logic | high freezes the servo, so the trim current stays as the loop left it. It may stay high for at most 3.2 ms before a short reset (see Hold) |
| slow | input | 1.8 V logic | high cuts the servo's loop gain by five, for the second half of the settle interval before hold |
| out | output | vref +/- 0.6 V at every corner, +/- 0.75 V at ss_hot and +/- 1.03 V at tt at 2% THD (swing row) | current into the blocking capacitor |

## Operating conditions

| Quantity | Range |
|---|---|
| vdd | 3.0 to 3.6 V |
| vccd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Input common mode | vdd - 2.4 V |
| Input amplitude | 0.5 Vpp differential for 1 mApp (2 mS) |
| vref | vdd/2 |
| Signal frequency | 10 kHz to 10 MHz |
| Load | Rtissue of 600 ohm to 7 kohm in series with 10 uF, returned to vss |

The benches feed vinp, vinn, vref and rst through 50 ohm each, and every figure below was taken that way.

## Use

While rst is high, the cascode gates of both output halves go to their rails, so no current reaches out. The clamp holds out at vref through at most 2 kohm, and the servo's integrating capacitor Cd is tied to a replica that gives the nominal trim current. When rst falls, only the DC imbalance of the two halves is left for the servo to learn. It appears as a step of I_imb Rtissue at out, which the loop removes well inside 10 ms (see Results).

- The first reset after power-up must last at least 0.5 s. This is 5 (Ron + 7 kohm) Cblock with the clamp's 2 kohm, so that the blocking capacitor has charged to vref before the loop takes over.
- Later resets can be short, because the blocking capacitor stays charged while hold has been high for at most 3.2 ms. The sequencer's frame below resets for 100 us before each frequency.
- The input sine can run during reset. The recorded first-reset run drives it throughout.

The sequencer (rtl/sequencer.sv, on sky130_fd_sc_hd at vccd) runs this for a frame of nine frequencies from a 50 MHz clock. After its own reset it holds rst high for 0.5 s. For each frequency it holds rst high for 100 us, waits 10 ms for the servo (raising slow after the first 5 ms), and raises hold for 32 windows of 100 us, so a slot takes 13.3 ms and a frame 119.7 ms (8.4 frames a second). The frequencies are 10, 20, 50, 100, 200 and 500 kHz, 1, 2 and 10 MHz, all multiples of 10 kHz, so every window holds whole periods and a demodulator over one window does not depend on the phase of the sine. The sequencer outputs the frequency index for the sine source.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 50 MHz clock |
| reset_n | input | 1 | asynchronous reset, active low, released through two flip-flops |
| rst | output | 1 | to the driver's rst, high during reset_n and each reset interval |
| freq | output | 4 | frequency index 0 to 8, stepped as rst rises |
| slow | output | 1 | to the driver's slow, high from the middle of each settle interval to the end of the slot's windows |
| hold | output | 1 | to the driver's hold, high during the 32 windows |
| window | output | 5 | index of the current window, 0 outside the windows |

## Hold

With the servo running, the closed loop is a shunt inductance at out above the tissue zero (|Zout| about 80 kohm at 10 kHz at tt), so the servo takes a share L/(1 + L) of the load current that grows with the load. servo_pm prints that share at 10 kHz: 8.47% at tt into 7 kohm and 0.73% into 600 ohm, lagging by about 87 and 91 deg (servo_pm, tt, extracted leaves). Into 7 kohm the 10 kHz current is then off by about 8% in vector from its value into 600 ohm, which EIT would read as tissue. While hold is high a transmission gate between the OTA's output and Cd is open, the integrator stops, and the trim current stays as the loop left it, so the output admittance in the band is the output stage's own.

Holding at full loop gain would keep the 10 kHz ripple of the trim current as a DC error in the load, up to 11.6 uA at ff_cold into 7 kohm at 1.2 Vpp, which steps out by over 80 mV. slow is therefore raised first, for the second 5 ms of the 10 ms settle interval. slow or hold sets the cut latch, and only rst clears it. With the cut set the trim gate leaves the integrator node and follows it through a 1.10 pF plate, 0.15 of its moves, so the loop runs five times slower (phase margin at least 55.7 deg from 600 ohm to 7 kohm, servo_pm_slow) and the ripple on the gate is five times smaller. The cut freezes the ripple of its own instant, and the slower loop removes it before hold rises. The edges may meet the sine at any phase. The sequencer drives both pins. A user who drives them directly must raise slow at least 5 ms before hold; hold and slow may fall at any time, in any order, and the servo rejoins its full gain only at the next reset (mode_exit: out moves by at most 17.1 mV, at ff_cold into 7 kohm). Leaving hold happens at the next reset, where the integrator is preset as before. out drifts while hold is high, so a short reset settles only after a hold of at most the sequencer's 32 windows (3.2 ms). hold_shift runs those windows at the five corners, and the model's frame record runs them between the sequencer's 100 us resets at tt. After a longer hold the next reset must last 0.5 s, as the first one after power-up does. With a large offset in the servo the full-gain loop needs up to about 30 ms at 600 ohm to recharge the blocking capacitor, and the slow loop finishes that recharge: the settle benches hold slow high from 5 ms after release to 141 ms, and drive_offset stays within its limit in the 20 samples at tt of the sign-off run and in the 100 samples of make mismatch (-24.2 mV at worst, fs_hot, where the slow loop takes cd nearest the top of the OTA's range). With cut set the trim gate has no DC path of its own: its leakage is held by ramping Cd, and out follows it (1.4 to 15.7 uV/ms from 106 to 141 ms in settle at the five corners, one-period means from build/signoff/r4 on the extracted leaves; most of it is the simulator's gmin on the gate, design notes, Hold). The sequencer resets every 13.3 ms; the longest stretch in slow that has been simulated is the settle benches' 135 ms. With out open (an electrode off) the closed servo and the output capacitance form a tank near 80 to 170 kHz. A series R-C damper from out, opened in hold, keeps it quiet in every state (open_out).

| Figure (own rows) | Limit | tt | Worst over the corners | Bench |
|---|---|---|---|---|
| rout_hold, 1/Re(1/Zout) from 10 to 50 kHz in hold | at least 500 kohm | 2020 kohm | 1653 kohm (ff_cold) | hold |
| hold_vector_10k, 10 kHz current into 7 kohm against 600 ohm, in vector, hold high | at most 1.5% | 0.36% | 0.46% (ff_cold) | hold |
| the same with hold low (no row) | none | 7.66% | 11.95% (ff_cold) | hold |
| hold_thd_10k, 1 mApp into 600 ohm in hold | at most -40 dB | -70.5 dB | -65.3 dB (fs_hot) | hold |
| hold_shift, 1.2 Vpp into 7 kohm, eight phases | at most 30 mV | 11.8 mV | 19.3 mV (ff_cold) | hold_shift |
| hold_shift_600, 1 mApp into 600 ohm | at most 30 mV | 1.96 mV | 2.75 mV (ff_cold) | hold_shift |
| mode_exit, slow and hold dropped with rst low, 7 kohm | at most 30 mV | 10.4 mV | 17.1 mV (ff_cold) | hold_shift |
| mode_exit_600 | at most 30 mV | 0.84 mV | 1.03 mV (ff_cold) | hold_shift |
| servo_pm_slow, 600 ohm to 7 kohm | at least 50 deg | 61.7 deg | 55.7 deg (fs_hot, 600 ohm) | servo_pm_slow |
| open_out, out open, slow low | at most 1 mV | 0 mV | 0 mV | open_out |
| open_out_slow, out open, slow high | at most 1 mV | 0.005 mV | 0.008 mV (ff_cold) | open_out |
| vccd_off, out against vref with vccd absent | at most 50 mV | 1.82 mV | 2.16 mV (ff_cold) | vccd_off |

These figures come from `signoff run signoff/bedeit.toml` on commit aa6fb05 (build/signoff/r4), on the extracted leaves at the five locked corners. The crossings are in Crossings, mismatch and recorded runs.

The curve of |Zout| in Plots shows both states. In hold the output resistance is flat from 1 kHz to about 20 kHz, where the output capacitance takes over.

## Servo placement

The servo senses out through a res_high_po divider toward vref, integrates on Cd with a degenerated five-transistor OTA, and steers a trim current source (Ms5) into the NMOS diode node of the output stage. We place it from the small-signal loop below, where every quantity is the design's own.

- The divider gives sense - vref = k (out - vref), with k = 1/3 (2 Mohm against 4 Mohm).
- The OTA integrates on Cd, so the Cd voltage is gm_ota k (out - vref)/(s Cd).
- The trim source turns it into current with gm5, and the output stage multiplies that by alpha.
- The load is Z = Rtissue + 1/(s Cblock).

The loop gain is then

    L(s) = K Z(s)/s = K Rtissue (1 + wz/s)/s,   K = k gm_ota gm5 alpha/Cd,   wz = 1/(Rtissue Cblock)

It holds two poles at the origin (the integrator and the blocking capacitor) and the tissue zero fz = 1/(2 pi Rtissue Cblock), which is 26.5 Hz at 600 ohm and 2.27 Hz at 7 kohm. Above the zero L is an integrator, so the crossover is fc = K Rtissue/(2 pi) and scales with the tissue. The phase at crossover is -180 deg + atan(fc/fz), so the phase margin is about atan(fc/fz). Because fc/fz = K Rtissue^2 Cblock, the margin is lowest at 600 ohm.

At 10 kHz, L is -j fc/f, and the tissue current is off by 1/|1 + L| - 1, about -(fc/f)^2/2. This error is largest at 7 kohm, where fc is highest. The two ends give the window for fc at 7 kohm:

- 50 deg at 600 ohm needs fc(600 ohm) of at least 26.5 Hz x tan 50 deg = 31.6 Hz, which is 369 Hz at 7 kohm.
- 1% at 10 kHz needs fc(7 kohm) of at most 10 kHz x sqrt(1/0.99^2 - 1) = 1.42 kHz.

We centre fc(7 kohm) at 0.8 kHz and hold it between 0.4 and 1.4 kHz at every corner. gm_ota follows 1/R of its degeneration and Cd follows the MIM corner, so K spreads by about 0.65 to 1.6 over the corners. The same window requires that no other pole of the loop lies below 100 kHz, so that L is still an integrator at 10 kHz.

The built design's figures at tt are these. The servo_ota bench places the integrator alone and runs on the schematic (`--schematic`); the other two benches ran on the extracted leaves.

| Quantity | Value at tt | Source |
|---|---|---|
| k | 1/3 | cells/servo.spice, 4 + 2 units of 1 Mohm |
| gm_ota | 0.315 uS | servo_ota (schematic) |
| Cd | 23.0 pF | servo_ota (schematic), sixteen plates of 26.64 um |
| Ro Cd | 21.7 ms (leak pole 7.3 Hz) | servo_ota (schematic) |
| gm5 | 88.8 uS | servo_trim (extracted servo) |
| alpha | 2 | output mirror ratio |
| K | 0.811 /(ohm s) | product of the above |

From K, fc is 903 Hz at 7 kohm and 77.4 Hz at 600 ohm, the margin at 600 ohm is 71.1 deg, and the 10 kHz error at 7 kohm is 0.41%. The loop benches read the following, all at tt.

| Bench | Rtissue | fc | Phase margin | Error at 10 kHz |
|---|---|---|---|---|
| servo_pm (whole driver, extracted leaves) | 600 ohm | 76.6 Hz | 76.1 deg | 0.019% |
| servo_pm (whole driver, extracted leaves) | 7 kohm | 842 Hz | 90.2 deg | 0.12% |
| servo_loop (extracted servo, output stage as a model) | 600 ohm | 75.5 Hz | 76.1 deg | |
| servo_loop (extracted servo, output stage as a model) | 7 kohm | 770 Hz | 90.3 deg | 0.087% |

The runs were `signoff sim signoff/bedeit.toml servo_pm --corner tt --at rtissue=600,7000`, `signoff sim signoff/bedeit.toml servo_loop servo_trim --corner tt` and `signoff sim signoff/bedeit.toml servo_ota --schematic --corner tt`. The product of the block figures sits 7% above the crossover of the whole driver. Two effects that the equations leave out explain the rest:

- The integrator leaks through Ro, with a pole at 7.3 Hz. At 600 ohm it adds 90 deg - atan(76.6 Hz/7.3 Hz) = 5.5 deg of margin, and atan(fc/fz) plus that lead gives 76.4 deg against the 76.1 deg read.
- The loop has an excess pole near 370 kHz (servo_loop reads 367 kHz), which turns L 1.6 deg past -90 deg at 10 kHz in both benches. The real part that this gives L cancels part of the (fc/f)^2 term, so the error at 7 kohm reads 0.12% where an ideal integrator with the same fc gives 0.35%.

Over the 21 crossings of process, supply, temperature and passives, fc at 7 kohm stays between 487 Hz and 1253 Hz and the excess pole above 319 kHz (see Crossings).

## Results

The figures below come from `signoff run signoff/bedeit.toml` on commit aa6fb05 (its output build/signoff/r4), which ended SIGNOFF PASS with 34 of 34 rows and 6 of 6 faults (its faults stage read the no_output_damper patch as regenerated during the run, commit 0b09977), over the five locked corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C), ff_cold (3.6 V, -20 C) and fs_hot (3.0 V, 85 C). The five blocks are simulated from their extracted layouts (capacitance only) and wired by the top schematic. Each cell is the worst value at that corner over the row's loads, imbalances or mismatch samples; the rows with 20 mismatch samples (dc_error, settle_mismatch, drive_offset) run at tt, and the sequencer's rows have no process corner. The table was printed by `python3 doc/results_table.py build/signoff/r4/spec/values.csv` from that run.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| drive_tt | 0.95 to 1.05 | mApp | 1.005 |  |  |  |  |
| drive | 0.75 to 1.25 | mApp | 1.005 | 0.8592 | 0.911 | 1.19 | 0.8472 |
| power | at most 15 | mW | 7.266 |  |  |  |  |
| thd_1mhz | at most -40 | dB | -65.22 | -63.22 | -61.52 | -64.37 | -60.35 |
| thd_10mhz | at most -34 | dB | -48.43 | -48.22 | -45.31 | -48.58 | -47.89 |
| thd_10mhz_stretch (stretch) | at most -40 | dB | -48.43 | -48.22 | -45.31 | -48.58 | -47.89 |
| swing | at least 1.2 | Vpp | 2.175 | 1.647 | 2.096 | 2.645 | 1.636 |
| swing_stretch (stretch) | at least 1.6 | Vpp | 2.175 | 1.647 | 2.096 | 2.645 | 1.636 |
| zout_1mhz | at least 50 | kohm | 221.4 | 216.5 | 221.8 | 221.1 | 214 |
| zout_10mhz | at least 5 | kohm | 26.48 | 25.87 | 26.8 | 26.55 | 25.39 |
| settle | at most 50 | mV | 2.039 | 1.823 | 1.136 | 3.179 | 2.477 |
| dc_error | at most 30 | mV | 9.339 |  |  |  |  |
| servo_pm | at least 50 | deg | 76.21 | 70.38 | 71.26 | 81.42 | 69.45 |
| servo_error_10k | at most 1 | % | 0.1817 | 0.04524 | 0.04954 | 0.595 | 0.02798 |
| input_step | at most 20 | % | 0.7846 | 0.7046 | 0.83 | 0.8292 | 0.6681 |
| startup | 5 to 40 | uA | 19.98 | 20.26 | 14.89 | 20.26 | 20.08 |
| model | at most 3 | % | 0.1154 | 0.2416 | 0.1042 | 0.09583 | 0.2201 |
| sequencer_bench | at most 0 |  | 0 |  |  |  |  |
| sequencer_setup | at least 0 | ns | 12.82 |  |  |  |  |
| sequencer_hold | at least 0 | ns | 0.0983 |  |  |  |  |
| sequencer_violations | at most 0 |  | 0 |  |  |  |  |
| rout_hold | at least 500 | kohm | 2020 | 2006 | 2661 | 1653 | 2011 |
| hold_vector_10k | at most 1.5 | % | 0.3603 | 0.337 | 0.2838 | 0.4632 | 0.3356 |
| hold_thd_10k | at most -40 | dB | -70.49 | -72.67 | -66.61 | -68.02 | -65.32 |
| servo_pm_slow | at least 50 | deg | 61.74 | 57.19 | 57.32 | 68.53 | 55.7 |
| hold_shift | at most 30 | mV | 11.84 | 8.939 | 8.78 | 19.3 | 8.408 |
| hold_shift_600 | at most 30 | mV | 1.96 | 1.941 | 1.696 | 2.753 | 1.808 |
| mode_exit | at most 30 | mV | 10.35 | 6.926 | 7.322 | 17.09 | 7.047 |
| mode_exit_600 | at most 30 | mV | 0.8396 | 0.8266 | 0.8727 | 1.032 | 0.7527 |
| open_out | at most 1 | mV | 0 | 0 | 0 | 0 | 0 |
| open_out_slow | at most 1 | mV | 0.005 | 0.003 | 0.001 | 0.008 | 0.005 |
| model_crossover | 400 to 1400 | Hz | 846.6 | 568 | 606.9 | 1314 | 546 |
| settle_mismatch | at most 50 | mV | 2.792 |  |  |  |  |
| drive_offset | -30 to 30 | mV | -11.87 |  |  |  |  |
| servo_error_imbalance | at most 1 | % | 0.2016 | 0.05371 | 0.06258 | 0.6496 | 0.03457 |
| vccd_off | at most 50 | mV | 1.815 | 1.553 | 0.9412 | 2.156 | 1.997 |

Every row is met, both stretch rows included. drive_offset, which read -68.8 mV in a mismatch sample on commit ab6e4bc and -30.55 mV in another on commit c2bdaf6 because the slow loop ran out of the OTA's range, now lies within -11.9 to 11.8 mV over the 20 samples here and within -24.2 to 11.8 mV over the 100 samples of make mismatch, after the servo's coupling plate grew twice (design notes, Hold). The crossings and mismatch runs are in Crossings, mismatch and recorded runs. The model's agreement with the transistors on every driver bench, THD from 10 kHz to 10 MHz and the sequencer's frame on the model are in Verilog-A model. Everything that is not met stands in `signoff/pending`, which CI prints.

### Mismatch

`make mismatch` ran drive, thd_1mhz, thd_10mhz, settle and dc_error with 50 fixed-seed mismatch samples at tt and fs_hot, on the extracted leaves at commit 9b1b91d. Every row is met.

| Row | Limit | Worst at tt | Worst at fs_hot |
|---|---|---|---|
| output current | 0.95 to 1.05 mApp at tt, 0.75 to 1.25 elsewhere | 0.986 to 1.024 mApp | 0.830 mApp (sample 8) |
| THD at 1 MHz | at most -40 dB | -56.3 dB (sample 25) | -55.1 dB (sample 25) |
| THD at 10 MHz | at most -34 dB | -45.9 dB (sample 42) | -46.2 dB (sample 42) |
| DC error from vref | at most 30 mV | 14.8 mV (sample 19) | 15.3 mV (sample 19) |
| settling error | at most 50 mV | 1.54 mV (sample 19) | 2.43 mV (sample 38) |
| DC level while driving | -30 to 30 mV | -14.9 mV (sample 19) | -15.4 mV (sample 19) |

### Crossings

`make crossings` ran the short benches at 21 crossings of process (sf, fs, ff, ss), supply (3.0 and 3.6 V), temperature (-20 and 85 C), resistors and capacitors on either side, and vccd (1.62 and 1.98 V), on the extracted leaves at commit 9b1b91d. The rows that reach furthest are these.

| Row | Limit | Worst | Where |
|---|---|---|---|
| output current | 0.75 to 1.25 mApp | 1.205 mApp (least 0.843) | sf, -20 C, 3.6 V, res and cap low |
| THD at 1 MHz | at most -40 dB | -55.8 dB | ss, 85 C, 3.0 V, res and cap low |
| THD at 10 MHz | at most -34 dB | -43.9 dB | sf, -20 C, 3.0 V, res and cap high |
| swing | at least 1.2 Vpp | 1.274 Vpp | ss, 85 C, 3.0 V, res and cap low |
| \|Zout\| at 1 MHz, 10 MHz | at least 50, 5 kohm | 151.5, 19.4 kohm | fs, 85 C, 3.0 V, res and cap low |
| peak of \|Zout\| (own row) | at least 500 kohm | 411.7 kohm, missed at four crossings | ss, 85 C, 3.0 V, res and cap low |
| DC error, 20 samples | at most 30 mV | 17.3 mV | sf, 85 C, 3.0 V, res and cap high |
| servo phase margin | at least 50 deg | 69.0 deg | fs, 85 C, 3.6 V, res and cap high, 600 ohm |
| 10 kHz error | at most 1% | 0.58% | sf, -20 C, 3.6 V, res and cap low, 7 kohm |

The peak of |Zout| misses its own bound of 500 kohm at the four crossings at 85 C and 3.0 V with the resistors low, where the bias runs 38% above typical and the PMOS half sets the output resistance. That case stays open. The specification's |Zout| rows at 1 and 10 MHz hold there.

The recorded runs (`make recorded`) settle to within 1.54 mV 10 ms after a first reset of 0.5 s that charges the blocking capacitor from 0 V (tt, 20 samples), to within 0.009 mV on release into 7 kohm (ss_cold), and shift the output DC level by -2.67 mV at most while driving 1.2 Vpp at 100 kHz into 7 kohm for 200 ms.

## Noise

The noise bench (benches/noise.sp) runs `.noise` at the operating point with rst low, the inputs at their common mode through 50 ohm each, and 1 kohm in series with 10 uF as the load. The load current is read through a current-controlled source, so the density is that of the current in the tissue. It includes the two 50 ohm input resistors (0.1% each of the band's noise power), the vref resistor and the tissue resistor. ngspice has no periodic noise analysis and its devices are silent in transient, so these figures are an estimate for the driver in its steady state.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| output current noise at 10 kHz (pA/sqrt(Hz)) | 355.5 | 319.4 | 389.7 |
| at 100 kHz (pA/sqrt(Hz)) | 132.5 | 120.4 | 144.2 |
| at 1 MHz (pA/sqrt(Hz)) | 61.3 | 58.7 | 64.1 |
| at 10 MHz (pA/sqrt(Hz)) | 39.5 | 39.1 | 40.0 |
| integrated from 10 kHz to 10 MHz (nA rms) | 165.9 | 158.7 | 173.5 |
| Gm at 1 MHz (mS) | 2.004 | 1.712 | 2.374 |
| input-referred at 1 MHz (nV/sqrt(Hz)) | 30.6 | 34.3 | 27.0 |

The figures come from `signoff sim signoff/bedeit.toml noise --corner tt,ss_hot,ff_cold` on the extracted leaves. The input-referred density is the output current density divided by Gm at 1 MHz, both from the same run. Against 354 uA rms of signal, the integrated noise at tt is 66.6 dB down.

The density still falls with frequency at 1 MHz, because flicker noise of the transistors gives 46% of the band's noise power at tt. We split that power by block with ngspice's per-device summary, in a copy of the tt deck:

| Block | Share of the noise power, 10 kHz to 10 MHz |
|---|---|
| input_stage (follower sinks, followers, Rx) | 51.5% |
| output_stage (mirrors and cascodes) | 38.5% |
| bias | 6.3% |
| servo | 3.5% |
| 50 ohm input resistors | 0.2% |

The res_high_po resistors are noisy in these models (the extracted leaves use the kit's fixed-width res_high_po_1p41 and its siblings). Rx gives 36.1 nA rms of the band's 165.9 nA and the bias resistor 24.3 nA, and all poly resistors together give 7.3% of the noise power. The only device whose contribution is not a number is the clamp's pull-down on rsth, an nfet_g5v0d10v5 that is fully on with no drain voltage (the kit gives such a device negative thermal noise). Its drain current reaches the load with a gain of 4.4e-5 at 1 MHz and 4.7e-4 at 10 MHz (AC current injected at rsth in a copy of the tt deck), so it does not move the figures. The sum of all the other contributions equals the total within 0.03%. The deck selects ngspice's sparse solver, because ngspice refuses `.noise` under KLU.

## Plots

Every plot is drawn by `make datasheet`, which runs doc/plots.py. Each plot starts its own run and names it in its title. The runs are left in build/datasheet/.

![|Zout| against frequency](img/zout.png)

|Zout| from 1 kHz to 100 MHz at tt, ss_hot and ff_cold, from `signoff sim benches/plots/plots.toml zout_curve` on the extracted leaves of commit 0b09977 (`python3 doc/plots.py zout settle layout`). The deck is a copy of the zout row's deck that also writes the curve. The bars mark the limits of 50 kohm at 1 MHz and 5 kohm at 10 MHz. Below the peak near 100 kHz the servo's loop lowers the impedance, so the output sits at vref for DC.

![Settling after reset](img/settle.png)

out - vref around the release of rst at 1 ms, 10 kHz at 1 mApp into 600 ohm, at tt and ss_cold, from `signoff sim signoff/bedeit.toml settle` on the extracted leaves. The upper plot is the raw output and the lower one its one-period average. slow rises at 6 ms, and the cut steps the level by about 1.8 mV at tt and 1.2 mV at ss_cold (the ripple that it froze), which the slow loop then removes. The plot stops at 46 ms; the bench reads its final value at 141 ms, -3.44 mV (tt) and -0.55 mV (ss_cold) from vref (`python3 doc/plots.py zout settle layout` on commit 0b09977).

![Output current noise](img/noise.png)

Output current noise density into 1 kohm at tt, from `signoff sim signoff/bedeit.toml noise` on the extracted leaves. The shaded band is 10 kHz to 10 MHz.

![Top cell](img/layout.png)

The top cell from build/gds/bedeit.gds (`make layout`), drawn with the kit's layer colours in KLayout, with the five leaf cells outlined.

![THD against frequency](img/thd.png)

THD of the load current from 10 kHz to 10 MHz on the Verilog-A model fitted at tt (`make model-thd`), at 1 mApp into 600 ohm and 1 kohm and at 1.2 Vpp (0.171 mApp) into 7 kohm. 1 mApp into 7 kohm would need 7 Vpp and clips. The model matches the transistors' THD within 1.5 dB at 10 MHz into 600 ohm and within 3.2 dB at 1 MHz into 1 kohm.

## Model

model/bedeit.va is a Verilog-A model of the driver (compiled with OpenVAF, ddt only) with the ports of the top cell. Each output half is a transconductance with second and third-order static and charge-like distortion behind its own pole, with a knee near its rail. The output node has a conductance with second and third-order terms, a capacitance and a series R-C branch. The servo has its divider gain, integrator with leak and one excess pole, Cd, and a limited trim source, and the reset cuts both halves off, clamps out to vref and presets Cd. The model bench (row model) fits every parameter at each corner from the extracted blocks and compares the 1 MHz current into 1 kohm with the transistors: 0.20 to 0.26% apart at the five corners, against the limit of 3%. The project's row model_crossover holds the fitted crossover at 7 kohm in the plan's window (548 to 1320 Hz against 400 to 1400 Hz).

The model notes (Verilog-A model) give the equations, the fit, the agreement on every driver bench at the five corners, and the long records. The frame record runs the sequencer's RTL against the model in ngspice through d_cosim, from power-up with the blocking capacitor empty: the 0.5 s first reset brings out within 0.35 mV of vref into 7 kohm, and all 288 windows of the frame (nine frequencies, 32 windows each) hold the current within 1% of their slot's last window and the output within 3 mV of vref, into 600 ohm at 1 mApp and into 7 kohm at 1.2 Vpp.

## Layout

The whole driver with Cd is drawn by one gdstk script (`make layout`), with the devices from the kit's Magic generators. Each leaf block is its own GDS cell, and the top cell places the five leaves as references around one vertical met3 routing corridor. Each of the six cells passes KLayout's DRC deck and Magic's full rules with no error and matches its schematic in netgen (`signoff run signoff/CELL.toml`, as recorded in the README).

| Cell | Area (um2) |
|---|---|
| input_stage | 19027 |
| output_stage | 21565 |
| servo | 36359 |
| bias | 15941 |
| clamp | 2180 |
| bedeit (top, 472.7 x 254.3 um) | 120194 |

The drawn driver takes 0.120 mm2, over the plan's 0.08 mm2. The five leaves alone take 0.095 mm2, and the floorplan around the corridor leaves about 0.026 mm2 unused. This stands as an open item. The follower pair with Rx, the output mirrors and the servo OTA's pair and load are drawn in common centroid with dummies, and the servo's 23 pF Cd is sixteen MIM plates of 26.64 um on one met3 bottom plate.
