import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.lut import Lut  # noqa: E402

# Temperature and resistor corner of each table corner
CORNERS = {
    "tt": (27, "typical"),
    "ss_hot": (85, "high"),
    "ss_cold": (-20, "high"),
    "ff_cold": (-20, "low"),
}

REFERENCE = 20e-6
RATIO = 8                       # MN2 against MN1
CORE_L = 2.0
CORE_DENSITY = 0.25e-6          # A/um in MN1, gm/ID about 15
MIRROR_L, MIRROR_GM_ID = 4.0, 6
CASCODE_L, CASCODE_GM_ID = 1.0, 12
CASCODE_BIAS_CURRENT = REFERENCE / 2
CASCODE_BIAS_L = 4.0
MIRROR_VSD = 0.8                # headroom left to each mirror device at tt
SENSE_WIDTH = 40                # start-up sense device, L = CORE_L
PULL_UP_WIDTH, PULL_UP_L = 0.42, 40.0

# res_high_po of the kit: body sheet, head, temperature coefficients
SHEET = {"typical": 325.0, "high": 370.0, "low": 277.0}
HEAD = {"typical": 345.83, "high": 389.06, "low": 302.60}
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0
RESISTOR_W = 1.41                 # a width that the kit draws
BOLTZMANN_OVER_Q = 8.617e-5


def resistance(length, corner):
    temp, extreme = CORNERS[corner]
    body = SHEET[extreme] * (length + 0.247) / (RESISTOR_W - 0.001)
    body *= 1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2
    head = HEAD[extreme] / (RESISTOR_W - 0.001 + 0.1558)
    return body + head


def vgs_at(lut, density, length, vds):
    # Log interpolation over the gate grid, because weak inversion is exponential.
    grid = lut.vgs_grid[lut.vgs_grid > 0.2]
    currents = np.array([lut.lookup("id_w", L=length, vds=vds, vgs=v) for v in grid])
    keep = currents > 0
    return float(np.interp(np.log(density), np.log(currents[keep]), grid[keep]))


def slope_factor(lut, length, vds, temp):
    # n from the peak gm/ID. MN2 and the cascodes sit on a raised source, and n - 1 is the
    # slope of their threshold against it.
    _, peak = lut.gm_id_range(length, vds)
    return 1 / (peak * BOLTZMANN_OVER_Q * (temp + 273.15))


def core_offset(nfet, current, width):
    vgs1 = vgs_at(nfet, current / width, CORE_L, 0.8)
    vgs2 = vgs_at(nfet, current / (RATIO * width), CORE_L, 1.5)
    return vgs1 - vgs2, vgs1


def reference(nfet, width, length, corner):
    # The offset must equal n I R, because MN2's threshold rises with its source.
    slope = slope_factor(nfet, CORE_L, 1.5, CORNERS[corner][0])
    low, high = 1e-6, 100e-6
    for _ in range(60):
        middle = (low * high) ** 0.5
        offset, _ = core_offset(nfet, middle, width)
        if offset > slope * middle * resistance(length, corner):
            low = middle
        else:
            high = middle
    return (low * high) ** 0.5


def main():
    nfet, pfet = Lut("nfet_g5v0d10v5", "tt"), Lut("pfet_g5v0d10v5", "tt")

    # CORE
    core_width = REFERENCE / CORE_DENSITY
    offset, vgs1 = core_offset(nfet, REFERENCE, core_width)
    slope = slope_factor(nfet, CORE_L, 1.5, CORNERS["tt"][0])
    target = offset / (slope * REFERENCE)
    length = (target - resistance(0.0, "tt")) / (resistance(1.0, "tt") - resistance(0.0, "tt"))
    gm_id = nfet.lookup("gm_id", L=CORE_L, vds=0.8, vgs=vgs1)
    print(f"MN1 W = {core_width:.0f} L = {CORE_L:g}, gm/ID {gm_id:.1f}, Vgs {vgs1:.3f} V")
    print(f"MN2 W = {RATIO * core_width:.0f} L = {CORE_L:g}, offset {offset * 1e3:.1f} mV, n {slope:.2f}")
    print(f"R1 = {target / 1e3:.2f} kohm, res_high_po w = {RESISTOR_W:g} l = {length:.1f}")

    # MIRROR AND CASCODES
    mirror_width = REFERENCE / pfet.lookup("id_w", L=MIRROR_L, vds=MIRROR_VSD, gm_id=MIRROR_GM_ID)
    cascode_width = REFERENCE / pfet.lookup("id_w", L=CASCODE_L, vds=1.0, gm_id=CASCODE_GM_ID)
    vsg_mirror = pfet.lookup("vgs", L=MIRROR_L, vds=MIRROR_VSD, gm_id=MIRROR_GM_ID)
    vsg_cascode = pfet.lookup("vgs", L=CASCODE_L, vds=1.0, gm_id=CASCODE_GM_ID)
    cascode_slope = slope_factor(pfet, CASCODE_L, 1.0, CORNERS["tt"][0])
    bias_density = pfet.lookup("id_w", L=CASCODE_BIAS_L, vds=1.5, vgs=vsg_cascode + cascode_slope * MIRROR_VSD)
    print(f"mirror W = {mirror_width:.0f} L = {MIRROR_L:g}, Vsg {vsg_mirror:.3f} V")
    print(f"cascode W = {cascode_width:.0f} L = {CASCODE_L:g}, Vsg {vsg_cascode:.3f} V without body effect")
    bias_width = CASCODE_BIAS_CURRENT / bias_density
    print(f"cascode bias diode W = {bias_width:.1f} L = {CASCODE_BIAS_L:g} at {CASCODE_BIAS_CURRENT * 1e6:.0f} uA")

    # START-UP
    # The table stops at L = 8, so the pull-up pair is scaled as one long channel.
    pull_up = pfet.lookup("id_w", L=8.0, vds=1.5, vgs=3.3) * PULL_UP_WIDTH * 8.0 / PULL_UP_L
    sense = nfet.lookup("id_w", L=CORE_L, vds=0.5, vgs=vgs1) * SENSE_WIDTH
    print(f"start-up pull-up {pull_up * 1e6:.2f} uA, sense device sinks up to {sense * 1e6:.1f} uA")

    # CORNERS
    print("corner    Iref estimate (uA)  R1 (kohm)  mirror Vsd (V)")
    for corner, (temp, _) in CORNERS.items():
        nfet_corner, pfet_corner = Lut("nfet_g5v0d10v5", corner), Lut("pfet_g5v0d10v5", corner)
        current = reference(nfet_corner, core_width, length, corner)
        bias_vsg = vgs_at(pfet_corner, current / 2 / bias_width, CASCODE_BIAS_L, 1.5)
        cascode_vsg = vgs_at(pfet_corner, current / cascode_width, CASCODE_L, 1.0)
        vsd = (bias_vsg - cascode_vsg) / slope_factor(pfet_corner, CASCODE_L, 1.0, temp)
        print(f"{corner:8s} {current * 1e6:18.1f} {resistance(length, corner) / 1e3:10.2f} {vsd:14.3f}")


if __name__ == "__main__":
    main()
