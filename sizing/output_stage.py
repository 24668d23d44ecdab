import math

from sizing.input_stage import CORNERS, gm_id_at
from sizing.lut import Lut

ALPHA = 2
HALF_CURRENT = 360e-6    # through M2b, the PMOS copy and the NMOS diode
BIAS = 20e-6             # bias of the vbp and vbn generators
OUTPUT_BIAS = 80e-6      # bias of the vbno generator, four times for a stiff gate
M2_WIDTH = 160           # um, from the input stage
NMOS_WIDTH = 80          # um, diode; the output device is ALPHA times
MIRROR_L = 1.0
PMOS_CASCODE = (640, 1.0)               # W, L of the PMOS output cascode
NMOS_CASCODE = (320, 2.0)               # W, L of the NMOS output cascode
VSD_PMOS = 0.56          # V, generator resistor drop on the PMOS side
VDS_NMOS = 0.44          # V, generator resistor drop on the NMOS side
SHEET = {1.41: 230.0, 5.73: 56.6}       # ohm per um of res_high_po length at tt, heads left out
BOOST_PAIR = (8, 2.0)                   # W, L of each boost input and reference device
BOOST_LOAD = (32, 2.0)                  # W, L of each boost load
BOOST_TAIL = 20e-6                      # per pair
BOOST_CAP = 0.8e-12                     # XCb, 20 x 20 um MIM


def cascode(lut, width, length, current, vds):
    """Vdsat and gm/gds of a cascode, and the output resistance it gives over a mirror device."""
    gm_id = gm_id_at(lut, current / width, length, 1.0)
    vdsat = lut.lookup("vdsat", L=length, vds=1.0, gm_id=gm_id)
    gain = lut.lookup("gm_gds", L=length, vds=1.0, gm_id=gm_id)
    gm_id_bottom = gm_id_at(lut, current / (ALPHA * (M2_WIDTH if lut.device.startswith("p") else NMOS_WIDTH)),
                            MIRROR_L, vds)
    bottom_ro = lut.lookup("gm_gds", L=MIRROR_L, vds=vds, gm_id=gm_id_bottom) / (current * gm_id_bottom)
    return vdsat, gain * bottom_ro


def main():
    out_current = ALPHA * HALF_CURRENT

    # GENERATORS
    # A diode at the density of its cascode copies the cascode's Vgs, so only the resistor sets the
    # mirror's Vds. Widths scale with the generator current.
    for name, (width, length), bias, drop, sheet_width in (
            ("vbno", NMOS_CASCODE, OUTPUT_BIAS, VDS_NMOS, 5.73),
            ("vbp", (M2_WIDTH, 1.0), BIAS, VSD_PMOS, 1.41),
            ("vbn", (NMOS_WIDTH, 1.0), BIAS, VDS_NMOS, 1.41)):
        current = out_current if name == "vbno" else HALF_CURRENT
        diode = width * bias / current
        resistor = drop / bias
        print(f"{name:5s} diode W = {diode:5.1f} L = {length}, resistor {resistor / 1e3:5.1f} kohm "
              f"(w = {sheet_width}, l = {resistor / SHEET[sheet_width]:.0f})")

    # SWING AND OUTPUT RESISTANCE
    # Rout_p is the plain cascode's, before the boost amplifier multiplies it. One pair sees po, so
    # its gm over XCb sets the crossover.
    print("corner   out min  out max  Rout_n k  Rout_p k  boost dB  crossover MHz")
    for corner, vdd in CORNERS.items():
        n, p = Lut("nfet_g5v0d10v5", corner), Lut("pfet_g5v0d10v5", corner)
        vdsat_n, rout_n = cascode(n, *NMOS_CASCODE, out_current, VDS_NMOS)
        vdsat_p, rout_p = cascode(p, *PMOS_CASCODE, out_current, VSD_PMOS)
        side = BOOST_TAIL / 2
        gm_id_pair = gm_id_at(n, side / BOOST_PAIR[0], BOOST_PAIR[1], 1.0)
        gm_pair = gm_id_pair * side
        gds_pair = gm_pair / n.lookup("gm_gds", L=BOOST_PAIR[1], vds=1.0, gm_id=gm_id_pair)
        gm_id_load = gm_id_at(p, side / BOOST_LOAD[0], BOOST_LOAD[1], 0.5)
        gds_load = gm_id_load * side / p.lookup("gm_gds", L=BOOST_LOAD[1], vds=0.5, gm_id=gm_id_load)
        gain = gm_pair / (2 * gds_pair + gds_load)
        crossover = gm_pair / (2 * math.pi * BOOST_CAP)
        print(f"{corner:8s} {VDS_NMOS + vdsat_n:7.3f} {vdd - VSD_PMOS - vdsat_p:8.3f} "
              f"{rout_n / 1e3:8.0f} {rout_p / 1e3:9.0f} {20 * math.log10(gain):9.1f} "
              f"{crossover / 1e6:14.1f}")
    print("estimates at the nominal mirror drop; the zout and hold benches read the output resistance")


if __name__ == "__main__":
    main()
