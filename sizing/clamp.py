import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.lut import Lut  # noqa: E402

# Supply, logic supply and resistor corner of each table corner
CORNERS = {
    "tt": (3.3, 1.8, "typical"),
    "ss_hot": (3.0, 1.62, "high"),
    "ss_cold": (3.0, 1.62, "high"),
    "ff_cold": (3.6, 1.62, "low"),
    "fs_hot": (3.0, 1.62, "high"),
}

RON_LIMIT = 2000.0
OUTPUT_RANGE = (0.9, 2.1)
SWITCH_L = 0.5
SWITCH_NMOS_W, SWITCH_PMOS_W = 20.0, 40.0
RESISTOR_W, RESISTOR_L = 5.73, 10.57

SHIFTER_NMOS_W, SHIFTER_NMOS_L = 4.0, 0.5
SHIFTER_PMOS_W, SHIFTER_PMOS_L = 0.42, 2.0
SHIFTER_RATIO_MIN = 5

DRIVER_NMOS_W, DRIVER_PMOS_W, DRIVER_L = 2.0, 4.0, 0.5
GATE_LOAD = 100e-15
WIRE_LOAD = 40e-15

# run, cut and cutb each drive one small switch gate in the servo
MODE_NMOS_W, MODE_PMOS_W = 0.5, 1.0
MODE_LOAD = 10e-15 + WIRE_LOAD

# With vccd absent the pull-downs on lvoff must flip a latch whose PMOS is fully on.
PULL_DOWN_W, PULL_DOWN_L = 0.42, 1.0
PULL_DOWN_RATIO_MIN = 2

# res_high_po of the kit: body sheet and head
SHEET = {"typical": 325.0, "high": 370.0, "low": 277.0}
HEAD = {"typical": 345.83, "high": 389.06, "low": 302.60}

# Body effect is not in the tables. gamma and 2 phi_F fit the threshold shift of both g5v0d10v5
# models between 0 and 2 V of back bias within 30 mV.
GAMMA, TWO_PHI = 0.5, 0.8
TRIODE_VDS = 0.1


def resistance(extreme):
    body = SHEET[extreme] * (RESISTOR_L + 0.247) / (RESISTOR_W - 0.001)
    return body + HEAD[extreme] / (RESISTOR_W - 0.001 + 0.1558)


def threshold_raise(source_bulk):
    return GAMMA * (np.sqrt(TWO_PHI + source_bulk) - np.sqrt(TWO_PHI))


def channel_conductance(lut, width, gate_drive):
    top = float(lut.vgs_grid[-1])
    drive = min(max(gate_drive, 0.0), top)
    return lut.lookup("id_w", L=SWITCH_L, vds=TRIODE_VDS, vgs=drive) * width / TRIODE_VDS


def switch_resistance(corner, level):
    vdd, _, _ = CORNERS[corner]
    nfet, pfet = Lut("nfet_g5v0d10v5", corner), Lut("pfet_g5v0d10v5", corner)
    # Moving the gate drive down by the threshold raise stands in for the back bias.
    nmos = channel_conductance(nfet, SWITCH_NMOS_W, vdd - level - threshold_raise(level))
    pmos = channel_conductance(pfet, SWITCH_PMOS_W, level - threshold_raise(vdd - level))
    return 1 / (nmos + pmos)


def main():
    # SWITCH
    print(f"switch NMOS W = {SWITCH_NMOS_W:g} PMOS W = {SWITCH_PMOS_W:g} L = {SWITCH_L:g}, "
          f"res_high_po w = {RESISTOR_W:g} l = {RESISTOR_L:g}")
    print("corner    R (ohm)  worst gate (ohm)  at out (V)  Ron (ohm)")
    levels = np.linspace(*OUTPUT_RANGE, 13)
    for corner, (_, _, extreme) in CORNERS.items():
        gates = [switch_resistance(corner, level) for level in levels]
        worst = int(np.argmax(gates))
        total = resistance(extreme) + gates[worst]
        flag = "" if total <= RON_LIMIT else "  over the limit"
        print(f"{corner:8s} {resistance(extreme):8.0f} {gates[worst]:17.0f} {levels[worst]:11.2f} {total:10.0f}{flag}")

    # LEVEL SHIFTER
    # The pull-down must beat the latch PMOS at its full drive with the gate at the low vccd.
    print("corner    shifter NMOS (uA)  latch PMOS (uA)  ratio")
    for corner, (vdd, vccd, _) in CORNERS.items():
        nfet, pfet = Lut("nfet_g5v0d10v5", corner), Lut("pfet_g5v0d10v5", corner)
        down = nfet.lookup("id_w", L=SHIFTER_NMOS_L, vds=min(vdd / 2, 3.0), vgs=vccd) * SHIFTER_NMOS_W
        drive = min(vdd, float(pfet.vgs_grid[-1]))
        up = pfet.lookup("id_w", L=SHIFTER_PMOS_L, vds=min(vdd / 2, 3.0), vgs=drive) * SHIFTER_PMOS_W
        flag = "" if down / up >= SHIFTER_RATIO_MIN else "  too weak"
        print(f"{corner:8s} {down * 1e6:18.1f} {up * 1e6:16.1f} {down / up:6.1f}{flag}")

    # STATE WITHOUT VCCD
    print("corner    lvoff pull-down (uA)  latch PMOS (uA)  ratio")
    for corner, (vdd, _, _) in CORNERS.items():
        nfet, pfet = Lut("nfet_g5v0d10v5", corner), Lut("pfet_g5v0d10v5", corner)
        drive = min(vdd, float(nfet.vgs_grid[-1]))
        down = nfet.lookup("id_w", L=PULL_DOWN_L, vds=min(vdd / 2, 3.0), vgs=drive) * PULL_DOWN_W
        up = pfet.lookup("id_w", L=SHIFTER_PMOS_L, vds=min(vdd / 2, 3.0), vgs=drive) * SHIFTER_PMOS_W
        flag = "" if down / up >= PULL_DOWN_RATIO_MIN else "  too weak"
        print(f"{corner:8s} {down * 1e6:21.1f} {up * 1e6:16.1f} {down / up:6.1f}{flag}")

    # OUTPUT DRIVERS
    print("corner    rsth rise (ns)  rsth fall (ns)  run rise (ns)  run fall (ns)")
    load = GATE_LOAD + WIRE_LOAD
    for corner, (vdd, _, _) in CORNERS.items():
        nfet, pfet = Lut("nfet_g5v0d10v5", corner), Lut("pfet_g5v0d10v5", corner)
        drive = min(vdd, float(nfet.vgs_grid[-1]))
        sink = nfet.lookup("id_w", L=DRIVER_L, vds=min(vdd / 2, 3.0), vgs=drive)
        source = pfet.lookup("id_w", L=DRIVER_L, vds=min(vdd / 2, 3.0), vgs=drive)
        times = (load / (source * DRIVER_PMOS_W), load / (sink * DRIVER_NMOS_W),
                 MODE_LOAD / (source * MODE_PMOS_W), MODE_LOAD / (sink * MODE_NMOS_W))
        print(f"{corner:8s}" + "".join(f"{t * vdd / 2 * 1e9:15.2f}" for t in times))


if __name__ == "__main__":
    main()
