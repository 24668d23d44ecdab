# bedeit

bedeit is a current driver for an electrical impedance tomography front end on SKY130. It turns a differential input sine into a sinusoidal tissue current, 1 mApp below 1% THD from 10 kHz to 10 MHz, and pushes it through an off-chip 10 uF blocking capacitor into 600 ohm to 7 kohm of tissue. The current is 1 mApp up to the compliance, about 1.5 kohm at the slow hot corners, and 1.2 Vpp at out into 7 kohm (0.17 mApp). The driver is a differential-input current conveyor on g5v0d10v5 devices at 3.3 V. Two flipped source followers copy the inputs onto the ends of Rx, and the Rx current is mirrored into a wide-swing cascode output whose PMOS and NMOS halves push and pull. A DC servo holds the high-impedance output at vref, and a reset clamp ties the output to vref while rst is high. During measurement the servo is held (pin hold), so the current into the tissue does not depend on the load through the servo. out drifts while hold is high, so a short reset settles only after a hold of at most the sequencer's 32 windows (3.2 ms), and after a longer hold the next reset must last 0.5 s, as at power-up.

```
                 +--------------------------+ po   +------------------------+
  vinp --------->| input_stage              |----->| output_stage           |
  vinn --------->| FVF pair with level shift|      | PMOS output cascode    |--+--> out --||-- Rtissue -- vss
                 | and cascoded M2, Rx,     | pbo  | NMOS diode + mirror    |  |     10 uF
                 | PMOS copies of M2a, M2b  |----->| cascode gate lines     |  |
                 +--------------------------+<-vbp-+------------------------+  |
                        ^ ib_in                       ^ trim    ^ rsth/rsthb   |
  +------+              |                         +---+---------+--------------+
  | bias |--------------+------------------------>| servo: divider k = 1/3,    |
  |      |  ib_out, ib_sv                         | OTA-C integrator, Ms5/6    |<-- vref
  +------+                                        +----------------------------+
  rst, hold, slow (1.8 V) --> clamp: level shifters, rsth/rsthb, run, cut/cutb, switch out to vref
```

The nominal transconductance is 2 mS (0.5 Vpp differential for 1 mApp), set by Rx and an output mirror ratio of 2. The copies of M2a and M2b sit in input_stage beside M2a and M2b, so that the four are drawn as one common-centroid group, and output_stage holds their cascodes and the NMOS half.

A sequencer (rtl/sequencer.sv, sky130_fd_sc_hd on vccd) drives rst, slow, hold and the frequency index for a frame of nine frequencies from 10 kHz to 10 MHz: a 0.5 s first reset, then for each frequency 100 us of reset, 10 ms for the servo (slow high for the second 5 ms) and 32 measurement windows of 100 us with hold high. A Verilog-A model of the driver (model/bedeit.va), fitted at each corner from the extracted blocks, runs the records too long for the transistors: THD from 10 kHz to 10 MHz and the sequencer's whole frame, with the RTL in Icarus inside ngspice.

While hold is high a transmission gate takes the OTA's output off the integrating capacitor, so the integrator stops and the trim current stays as the loop left it. The output admittance in the band is then the output stage's own, and the 10 kHz current into 7 kohm differs from that into 600 ohm by 0.3 to 0.5% in vector, against 5 to 12% with the servo running, where the closed loop is a shunt inductance at out. A freeze at full gain would keep the 10 kHz ripple of the trim current as a DC error in the load, so slow comes first. slow or hold sets cut, a latch in the clamp that only rst clears: the trim gate then leaves the integrator node and follows it through a small capacitor, the loop runs five times slower, and the gate rejoins the integrator only in the next reset, so slow and hold may fall at any time. With out open the closed servo and the output capacitance form a tank, and a series R-C damper from out, switched off in hold, keeps it quiet. With vccd absent the clamp's level shifters take the reset state, hold low and cut low.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.62 to 1.98 V | input buffers of rst, hold and slow |
| vss | ground | 0 V | common ground |
| vinp, vinn | input | common mode vdd - 2.4 V, 0.5 Vpp differential for 1 mApp | input sine |
| vref | input | vdd/2 | output DC level |
| rst | input | 1.8 V logic | high cuts the output off and holds out at vref |
| hold | input | 1.8 V logic | high freezes the servo, so the trim current stays as the loop left it |
| slow | input | 1.8 V logic | high cuts the servo's loop gain by five until the next reset; raised for the second half of the settle interval, before hold |
| out | output | vref +/- 0.6 V at every corner (1.2 Vpp row), +/- 0.75 V at ss_hot and +/- 1.03 V at tt at 2% THD | current into the blocking capacitor |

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

## Use

    make          # gm/ID tables, sizing scripts, layout, the model, and the driver at tt (drive bench)
    make layout   # build/gds/{cell}.gds for each leaf block and the top cell bedeit
    make model    # build/model/bedeit.osdi from model/bedeit.va (OpenVAF)
    make test     # pytest, then signoff run on each configuration in signoff/
    make crossings mismatch recorded       # long runs on the transistors, results in Crossings, mismatch and recorded runs
    make model-check model-thd frame       # long records on the model, results in Verilog-A model
    make datasheet                         # the datasheet's plots (doc/img), each from its own run

`make test` is what CI runs (`.ci/run`). A single bench runs at one corner with `signoff sim signoff/bedeit.toml BENCH --corner tt`, and the block benches (bias_op, clamp_op, servo_ota, servo_loop, servo_trim, headroom, noise) run the same way. The hold rows come from two benches: hold (the output admittance with the servo held, read from a transient with three test tones because no operating point exists with the integrator stopped, and THD at 10 kHz in hold) and hold_shift (the DC level of out over the 32 windows after hold rises, eight phases of the sine against the slow and hold edges). vccd_off ramps vdd with vccd at 0 V. servo_ota and headroom need `--schematic`, because they read devices by instance name, which the extracted leaves do not keep.

`signoff run` also plants seven faults, each a patch applied to a copy:
- a bias without its start-up device, which must fail the startup row (signoff/bedeit.toml);
- a servo whose Cd has eight plates in the schematic and the layout, which must move the model's crossover at 7 kohm out of its window (model_crossover, signoff/bedeit.toml);
- a servo without its output damper, which must fail open_out (signoff/bedeit.toml);
- a clamp whose cut is slow OR hold without the latch, which must fail mode_exit (signoff/bedeit.toml);
- a clamp whose cut latch is set by hold alone, which must fail hold_shift (signoff/bedeit.toml);
- a sequencer whose servo wait is one tick short, which its testbench must catch (sequencer_bench, signoff/bedeit.toml);
- a clamp layout whose NMOS switch gate sits on rsthb, which must fail LVS (signoff/clamp.toml).

## Tools

The project needs these on the machine:
- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), and the sky130A kit under `$PDK_ROOT`.
- OpenVAF for the Verilog-A model.
- Icarus Verilog (iverilog, vvp) for the sequencer's testbench and the frame record, and Yosys, OpenROAD and the stock OpenROAD flow scripts under `$FLOW_HOME` for the sequencer's flow.
- Python 3.11 or newer with NumPy, pytest for the tests and matplotlib for the plots (`pip install -e '.[test,plots]'`).
- GNU make.
- Magic, netgen and KLayout for the layout and its checks, and gdstk from PyPI (installed with the package).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, and bedeit.spice, which only wires them |
| benches/ | a deck for every row of the specification, named as in the limits file, benches/blocks/ with the block benches used while designing, and benches/plots/ with the decks of the datasheet's curves |
| model/ | the Verilog-A model (bedeit.va), its subcircuit wrapper, the fit decks (fit/) and the record decks (records/, with the d_cosim harness of the sequencer) |
| rtl/ | the sequencer and its package |
| tb/ | the sequencer's Icarus testbench |
| flow/ | the OpenROAD flow script and the sequencer's flow configuration and constraints |
| bedeit/ | measurement code called by the benches' post hooks, the model fit (model_fit.py), the records (records.py), the sequencer bench runner and the flow report |
| sizing/ | gm/ID tables (`make tables`) and a sizing script for each block |
| layout/ | the gdstk layout script (`make layout`): build.py, the shared module common.py, one module for each leaf block and top.py for the top cell |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configurations of the long runs on the transistors |
| doc/ | datasheet, design review, design notes, model notes, crossings results, the plot script and its PNGs |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

## Layout

Each leaf block is its own GDS cell, named as its subcircuit, in build/gds/{cell}.gds (never committed). `layout/build.py` collects every distinct device that the block modules ask for, draws them all with the kit's Magic generators in one batch run, and reads them back into gdstk. A block module places its devices in two rows facing one met2 channel. Every terminal is led out on a met3 column to a met2 track of its net, and every port is labelled on its track. Deep n-well rings, which are sized from the placed devices, are drawn in a second Magic run. A leaf block is a module with `request` and `build` (and `finish` where it has rings), listed in `BLOCKS` in build.py.

| Cell | Area (um2) | Row on the block alone | Worst over the five corners (extracted) |
|---|---|---|---|
| bias | 16016 | reference current at ib_in (bias_op), 10 to 40 uA | 14.89 uA (ss_cold) |
| clamp | 5852 | largest on-resistance (clamp_op), at most 2 kohm; shifter levels, clean edges, state without vccd, static current | 1.359 kohm (ss_cold); 100%, 0 extra edges, 99.998% (ss_hot), 0.96 uA (ff_cold) |
| servo | 43530 | phase margin at 600 ohm (servo_loop), at least 50 deg | 69.3 deg (fs_hot) |
| input_stage | 26785 | transconductance to po (input_gm), 0.75 to 1.25 mS | 0.857 mS (fs_hot), 1.205 mS (ff_cold) |
| output_stage | 24819 | current ratio from pbo to out (output_ratio), 1.9 to 2.1 | 1.928 (ff_cold) |
| bedeit | 150351 | \|Zout\| at 1 MHz, at least 50 kohm, and at 10 MHz, at least 5 kohm (zout) | 202.3 kohm and 23.70 kohm (fs_hot) |

Areas are CELL.area_um2 and the worst figures come from `signoff run signoff/CELL.toml` on the extracted layouts (capacitance only), with the top cell's in signoff/bedeit_top.toml. Every figure in the table is from those runs inside `bash .ci/run` on a clean clone of commit 1232b99. All six ended SIGNOFF PASS with no DRC error in KLayout's deck or Magic's full rules and an LVS match. Magic's DRC of the top cell crashes in about one run of four (it did in one of the top cell's runs on commit 492617d, whose LVS and KLayout deck were clean), which stands as the tool row bedeit_top:drc in signoff/pending. The drawn driver with hold is 0.150 mm2, over the plan's 0.08 mm2 for the single-ended driver and inside the 0.20 mm2 for the whole IP with the modes; the five leaves alone take 0.117 mm2, and the item stands in signoff/pending.

The top cell (layout/top.py) places the five leaf cells as references, so each leaf keeps its own GDS cell and can still be extracted alone. The leaves sit on both sides of one vertical met3 corridor. The input stage, the output stage and the bias are on its right, with the input stage and the bias mirrored so that their ports face it, and the servo and the clamp are on its left. Every net between blocks leaves its leaf on met2 at the height of its channel track and lands on its own column in the corridor, and vdd and vss run the full height as straps of 4 and 6 um, labelled at both ends so that they are fed from both (0.68 and 0.96 mV of drop at ff_cold, see the design notes). The servo's channel sits just over the output stage's, so out and trim cross the corridor almost straight, and the vss strap lies between the out column and the reset lines.

| Port | Layer | Edge of the cell |
|---|---|---|
| vdd, vss | met3, 4 and 6 um straps | bottom and top, to be fed at both |
| out, vref, vinp, vinn | met3 | top |
| vccd, rst, hold, slow | met2 | left |

Matching and wells:
- The servo's input pair is four units of 20/4 in common centroid (ABBA) with a dummy at each end, in an isolated p-well on a deep n-well. The units' rings share that p-well, which is tied to the tail. The n-well ring of the deep n-well is tied to vdd.
- The servo's pfet load is four units of 6/8 in common centroid with dummies tied to vdd, and the sink units sit around the bias diode units.
- The bias mirror and cascode devices are split into single fingers in common-centroid order (MP1, MP2, MPI, MPO, MPS, then the same in reverse), and the two MN1 fingers sit among the sixteen MN2 fingers.
- Each servo trim unit and the replica have their own n-well, tied to their source as in the schematic.
- In input_stage the follower pair is interleaved by whole wells (xa, xb, xa), because each follower sits in a well on its own source, with Rx centred under it between dummy stripes. M2a, M2b and their copies XMpo and XMpb are 20 units of two 20 um fingers in one row with an end dummy on each side, in an order mirrored about its centre, so that the four centroids coincide.
- In output_stage the NMOS diode and its copy (XMnd, XMno) are six units in the order no nd no, no nd no with a dummy at each end. The PMOS cascodes, their generator diodes and the M2 cascodes each sit in an n-well tied to their source, as in the schematics.

The servo's 1 Mohm units are drawn as eight stripes of 125 um in series (see the servo's design notes), and its 23 pF Cd is sixteen plates of 26.64 um on one met3 bottom plate. Cd lies over the bodies of the 0.35 um resistor stripes, whose ends stay outside it, so the divider, degeneration and load resistors see the vdd plate above them. The extraction includes that capacitance.
