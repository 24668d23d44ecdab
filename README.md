# bedeit

bedeit is a current driver for an electrical impedance tomography front end on SKY130. It turns a differential input sine into a sinusoidal tissue current of 1 mApp, below 1% THD from 10 kHz to 10 MHz, and pushes it into 600 ohm to 7 kohm of tissue through an off-chip 10 uF blocking capacitor. The driver is a differential-input current conveyor on g5v0d10v5 devices at 3.3 V. Two flipped source followers copy the inputs onto the ends of Rx, and the Rx current is mirrored into a wide-swing cascode output whose PMOS and NMOS halves push and pull. A DC servo holds the high-impedance output at vref, and a reset clamp ties the output to vref while rst is high.

```
                 +-------------+ gpa  +-------------------------+
  vinp --------->| input_stage |----->| output_stage            |
  vinn --------->| FVF pair, Rx| gpb  | PMOS cascode copy of gpa|--+--> out --||-- Rtissue -- vss
                 +-------------+----->| NMOS diode + cascode    |  |     10 uF
                        ^ ib_in       +-------------------------+  |
  +------+              |                 ^ trim    ^ rsth/rsthb   |
  | bias |--------------+---------------->| servo: divider k = 1/3, |
  |      |  ib_out, ib_sv                 | OTA-C integrator, Ms5/6 |<-- vref
  +------+                                +-------------------------+
  rst (1.8 V) --> clamp: level shifter, rsth/rsthb, switch out to vref
```

The nominal transconductance is 2 mS (0.5 Vpp differential for 1 mApp), set by Rx and an output mirror ratio of 2.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.62 to 1.98 V | rst input buffer |
| vss | ground | 0 V | common ground |
| vinp, vinn | input | common mode vdd - 1.8 V, 0.5 Vpp differential for 1 mApp | input sine |
| vref | input | vdd/2 | output DC level |
| rst | input | 1.8 V logic | high cuts the output off and holds out at vref |
| out | output | vref +/- 0.8 V | current into the blocking capacitor |

## Results

Every figure below comes from the schematic (kit models, estimated wire loads, no layout yet), from `signoff run signoff/bedeit.toml` on this commit over the four locked corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C). The worst column names the corner where it was found.

| Row | Limit | Typical (tt) | Worst over the corners | Bench |
|---|---|---|---|---|
| output current, 1 MHz into 1 kohm | 0.95 to 1.05 mApp at tt, 0.75 to 1.25 elsewhere | 0.999 mApp | 0.872 mApp (ss_hot), 1.156 mApp (ff_cold) | drive |
| supply power | at most 15 mW at tt | 6.51 mW | | drive |
| THD, 1 mApp at 1 MHz into 1 kohm | at most -40 dB | -56.9 dB | -54.6 dB (ss_hot) | thd_1mhz |
| THD, 1 mApp at 10 MHz into 600 ohm | at most -34 dB (stretch -40 dB) | -51.9 dB | -47.9 dB (ss_cold) | thd_10mhz |
| swing at 2% THD, 100 kHz into 7 kohm | at least 1.2 Vpp (stretch 1.6 Vpp) | 2.10 Vpp | 1.57 Vpp (ss_hot), stretch missed | swing |
| output impedance at 1 MHz | at least 50 kohm | 171 kohm | 156 kohm (ss_hot) | zout |
| output impedance at 10 MHz | at least 5 kohm | 26.9 kohm | 26.0 kohm (ff_cold) | zout |
| settling error 10 ms after reset, 600 ohm | at most 50 mV | 0.23 mV | 0.53 mV (ss_hot) | settle |
| DC error from vref, 20 mismatch samples | at most 30 mV | | 10.2 mV (tt, sample 4) | dc_error |
| servo phase margin, 600 ohm and 7 kohm | at least 50 deg | 77.0 deg (600 ohm) | 71.2 deg (ss_hot, 600 ohm) | servo_pm |
| overshoot of the Rx current for a small step | at most 20% | 0.04% | 0.04% (ff_cold) | input_step |
| bias current after start-up from zero | 5 to 40 uA | 20.0 uA | 14.9 uA (ss_cold) | startup |

The model, the sequencer and the layout are not built yet, so their rows are not measured. Everything that is not met or not built stands in `signoff/pending`, which CI prints.

## Use

    make          # gm/ID tables, sizing scripts, and the driver at tt (drive bench)
    make test     # pytest, then signoff run on each configuration in signoff/
    make crossings mismatch recorded   # long runs outside CI, results in doc/crossings.md

`make test` is what CI runs (`.ci/run`). A single bench runs at one corner with `signoff sim signoff/bedeit.toml BENCH --corner tt`, and the block benches (bias_op, clamp_op, servo_ota, servo_loop, servo_trim) run the same way. `signoff run` also plants one fault, a bias without its start-up device, and expects the startup row to fail.

## Tools

The project needs these on the machine:
- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 or newer with NumPy, and pytest for the tests (`pip install -e '.[test]'`).
- GNU make.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, and bedeit.spice, which only wires them |
| benches/ | a deck for every row of the specification, named as in the limits file, and benches/blocks/ with the block benches used while designing |
| bedeit/ | measurement code (THD, DC level and settling, swing, overshoot) called by the benches' post hooks |
| sizing/ | gm/ID tables (`make tables`) and a sizing script for each block |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest tests of the measurement code and the table look-up, with their inputs in tests/cases/ |
