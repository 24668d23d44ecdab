import sys
from math import pi, sqrt
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.lut import Lut  # noqa: E402

# Supply, temperature, resistor and capacitor extreme of each table corner
CORNERS = {
    "tt": (3.3, 27, "typical"),
    "ss_hot": (3.0, 85, "high"),
    "ss_cold": (3.0, -20, "high"),
    "ff_cold": (3.6, -20, "low"),
}

# LOOP
TARGET_FC = 800.0
RTISSUE = 7e3
ALPHA = 2
DIVIDER_UNITS = (4, 2)          # out to sense, sense to vref
K_DIVIDER = DIVIDER_UNITS[1] / sum(DIVIDER_UNITS)

# BIAS
IB = 20e-6
BIAS_W, BIAS_L, BIAS_UNITS = 20.0, 2.0, 2
TAIL_W, TAIL_L = 1.0, 3.0

# OTA
PAIR_W, PAIR_L = 40.0, 4.0
LOAD_W, LOAD_L = 12.0, 8.0
UNIT_L = 1000.0                 # 1 Mohm res_high_po unit, w = 0.35
PAIR_UNITS, LOAD_UNITS = 2, 3
CD_SIDE, CD_PLATES = 26.64, 16     # the generator draws plates of at most 30 um
GATE_PLATES = 4                 # of the sixteen, behind the cut switch on the trim gate
COUPLE_W, COUPLE_L = 15.0, 36.0   # xcouple, drawn long side down
# Gates of the three trim units and the switches on the trim gate, from the operating point
# of the servo at tt (Cgg of the 40/1 units is about 0.1 pF each).
GATE_EXTRA = 0.35e-12
# The pair's bulk is the tail, so each source moves against its bulk and the degeneration
# is seen as (1 + gmb/gm) Rs. The tables hold no gmb, and the pair operating point in
# simulation gives gmb/gm of about 0.4.
PAIR_BODY = 0.4

# TRIM
TRIM_W, TRIM_L, TRIM_UNITS = 40.0, 1.0, 3
TRIM_RESISTOR_W, TRIM_RESISTOR_L = 1.41, 117.0
TRIM_NODE = 1.3                 # trim voltage at tt with 330 uA in the stage diode

# MISMATCH
# Sigma of the Vgs difference of a pair times sqrt(WL), from a 20-sample mismatch run
# of W = 20, L = 4 pairs at 0.2 uA; res_high_po from the kit's area term.
AVT_N, AVT_P = 13.2e-3, 14.9e-3
RESISTOR_MISMATCH = 2.06e-2

# res_high_po and cap_mim_m3_1 of the kit
SHEET = {"typical": 325.0, "high": 370.0, "low": 277.0}
HEAD = {"typical": 345.83, "high": 389.06, "low": 302.60}
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0
MIM_AREA = {"typical": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_GROWTH = {"typical": 0.15, "high": 0.245, "low": 0.055}


def resistance(width, length, corner):
    _, temp, extreme = CORNERS[corner]
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    body = SHEET[extreme] * (length + 0.247) / effective
    body *= 1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2
    return body + HEAD[extreme] / (effective + 0.1558)


def capacitance(corner, plates=CD_PLATES, side=CD_SIDE, length=None):
    extreme = CORNERS[corner][2]
    length = side if length is None else length
    return plates * MIM_AREA[extreme] * (side + MIM_GROWTH[extreme]) * (length + MIM_GROWTH[extreme])


def gain_cut(corner):
    """Share of cd's moves that reach the trim gate with cut high, and the loop gain that is left."""
    couple = capacitance(corner, 1, COUPLE_W, COUPLE_L)
    gate = capacitance(corner, GATE_PLATES) + GATE_EXTRA
    share = couple / (couple + gate)
    integrator = capacitance(corner, CD_PLATES - GATE_PLATES) + couple * gate / (couple + gate)
    return share, share * (capacitance(corner) + GATE_EXTRA) / integrator


def vgs_at(lut, density, length, vds):
    # Log interpolation over the gate grid, because the OTA runs in weak inversion.
    grid = lut.vgs_grid[lut.vgs_grid > 0.2]
    currents = np.array([lut.lookup("id_w", L=length, vds=vds, vgs=v) for v in grid])
    keep = currents > 0
    return float(np.interp(np.log(density), np.log(currents[keep]), grid[keep]))


def corner_figures(corner):
    vdd = CORNERS[corner][0]
    n, p = Lut("nfet_g5v0d10v5", corner), Lut("pfet_g5v0d10v5", corner)
    unit = resistance(0.35, UNIT_L, corner)

    # bias and tail
    bias_vgs = vgs_at(n, IB / (BIAS_UNITS * BIAS_W), BIAS_L, 1.0)
    tail = TAIL_W * n.lookup("id_w", L=TAIL_L, vds=0.3, vgs=bias_vgs)
    side = tail / 2

    # pair
    pair_vgs = vgs_at(n, side / PAIR_W, PAIR_L, 1.0)
    pair_gm = side * n.lookup("gm_id", L=PAIR_L, vds=1.0, vgs=pair_vgs)
    gm_ota = 1 / ((1 + PAIR_BODY) * PAIR_UNITS * unit + 1 / pair_gm)

    # load sets the output resistance
    load_vsg = vgs_at(p, side / LOAD_W, LOAD_L, 1.0)
    load_gm = side * p.lookup("gm_id", L=LOAD_L, vds=1.0, vgs=load_vsg)
    load_gds = load_gm / p.lookup("gm_gds", L=LOAD_L, vds=1.0, vgs=load_vsg)
    load_resistance = LOAD_UNITS * unit
    ro = (1 + load_gm * load_resistance) / load_gds + load_resistance

    # trim source
    trim_unit = IB / BIAS_UNITS
    trim_resistor = resistance(TRIM_RESISTOR_W, TRIM_RESISTOR_L, corner)
    trim_vsd = vdd - TRIM_NODE - trim_unit * trim_resistor
    trim_vsg = vgs_at(p, trim_unit / TRIM_W, TRIM_L, min(trim_vsd, 3.0))
    trim_gm = trim_unit * p.lookup("gm_id", L=TRIM_L, vds=min(trim_vsd, 3.0), vgs=trim_vsg)
    gm5 = TRIM_UNITS / (trim_resistor + 1 / trim_gm)
    preset = vdd - trim_vsg - trim_unit * trim_resistor

    cd = capacitance(corner)
    loop = K_DIVIDER * gm_ota * gm5 * ALPHA / cd
    return {
        "bias_vgs": bias_vgs, "tail_ua": tail * 1e6, "pair_vgs": pair_vgs, "gm_ota_us": gm_ota * 1e6,
        "ro_mohm": ro / 1e6, "ro_cd_ms": ro * cd * 1e3, "gm5_us": gm5 * 1e6, "preset": preset,
        "cd_pf": cd * 1e12, "fc_7k": loop * RTISSUE / (2 * pi), "fc_600": loop * 600 / (2 * pi),
        "pair_drop": side * PAIR_UNITS * unit, "load_drop": side * load_resistance,
        "pair_gm": pair_gm, "load_gm": load_gm, "side": side,
    }


def offset_sigma(figures):
    # Load and resistor errors reach the input through the ratio of the two degenerated paths.
    unit_area = 0.35 * UNIT_L
    pair_path = figures["pair_drop"] * (1 + PAIR_BODY) / figures["side"] + 1 / figures["pair_gm"]
    load_path = figures["load_drop"] / figures["side"] + 1 / figures["load_gm"]
    referral = pair_path / load_path
    pair = AVT_N / sqrt(PAIR_W * PAIR_L)
    load = AVT_P / sqrt(LOAD_W * LOAD_L) * referral
    pair_resistors = sqrt(2) * RESISTOR_MISMATCH / sqrt(PAIR_UNITS * unit_area) * figures["pair_drop"]
    load_resistors = sqrt(2) * RESISTOR_MISMATCH / sqrt(LOAD_UNITS * unit_area) * figures["load_drop"] * referral
    return sqrt(pair ** 2 + load ** 2 + pair_resistors ** 2 + load_resistors ** 2), pair, load


def main():
    print(f"divider {DIVIDER_UNITS[0]} + {DIVIDER_UNITS[1]} units of 1 Mohm, k = {K_DIVIDER:.3f}")
    print(f"pair W = {PAIR_W:g} L = {PAIR_L:g}, {PAIR_UNITS} Mohm each; load W = {LOAD_W:g} L = {LOAD_L:g}, "
          f"{LOAD_UNITS} Mohm each; tail W = {TAIL_W:g} L = {TAIL_L:g}")
    print(f"trim {TRIM_UNITS} units of W = {TRIM_W:g} L = {TRIM_L:g} with "
          f"{resistance(TRIM_RESISTOR_W, TRIM_RESISTOR_L, 'tt') / 1e3:.1f} kohm; Cd {CD_PLATES} plates of "
          f"{CD_SIDE:g} um square")

    print("corner   Itail uA  gm_ota uS  Ro Mohm  RoCd ms  gm5 uS  Cd pF  preset V  fc7k Hz  fc600 Hz")
    for corner in CORNERS:
        f = corner_figures(corner)
        print(f"{corner:8s} {f['tail_ua']:8.3f} {f['gm_ota_us']:10.3f} {f['ro_mohm']:8.0f} {f['ro_cd_ms']:8.1f} "
              f"{f['gm5_us']:7.1f} {f['cd_pf']:6.1f} {f['preset']:9.3f} {f['fc_7k']:8.0f} {f['fc_600']:9.1f}")

    figures = corner_figures("tt")
    total, pair, load = offset_sigma(figures)
    print(f"offset sigma at tt {total * 1e3:.2f} mV (pair {pair * 1e3:.2f}, load {load * 1e3:.2f}); "
          f"drops {figures['pair_drop']:.2f} V pair, {figures['load_drop']:.2f} V load")
    needed = 2 * pi * TARGET_FC / RTISSUE
    achieved = figures["fc_7k"] * 2 * pi / RTISSUE
    print(f"K needed {needed:.3f} S/s, estimated {achieved:.3f} S/s at tt")

    # GAIN CUT
    print("corner   gate share  loop gain left  slow fc7k Hz")
    for corner in CORNERS:
        share, left = gain_cut(corner)
        print(f"{corner:8s} {share:10.4f} {left:15.4f} {left * corner_figures(corner)['fc_7k']:13.1f}")


if __name__ == "__main__":
    main()
