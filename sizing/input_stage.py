from sizing.lut import Lut

CORNERS = {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_cold": 3.6, "fs_hot": 3.0}

GM = 2e-3               # S, iout over (vinp - vinn)
ALPHA = 2               # output mirror ratio
INPUT_PEAK = 0.125      # V on each input at 1 mApp
LOW_GM = 0.84           # lowest transconductance over the corners and crossings, relative to tt
FOLLOWER_CURRENT = 360e-6
SHIFT_CURRENT = 20e-6
REFERENCE = 20e-6       # ib_in at tt
REFERENCE_LOW = 14.7e-6  # lowest ib_in over the corners and crossings, from the bias block's bench
HEADROOM = 2.4          # vdd minus the input common mode
SHIFT = 0.76            # V, SHIFT_CURRENT through the level shift resistor
MIRROR_VSD = 0.45       # V across M2 and its copies at tt, as the headroom bench reads it
MARGIN = 0.1            # saturation margin at the signal peaks

FOLLOWER_GM_ID, FOLLOWER_L = 10, 1.0  # M1, low Vsg1 leaves room for the M2 cascode
SHUNT_GM_ID, SHUNT_L = 6, 1.0         # M2, mirrored to the output
CASCODE_L = 1.0
SINK_GM_ID, SINK_L = 4.1, 2.0   # low gm/ID for matching and a quiet sink


def width(lut, current, gm_id, length, vds):
    return current / lut.lookup("id_w", L=length, vds=vds, gm_id=gm_id)


def main():
    pfet, nfet = Lut("pfet_g5v0d10v5", "tt"), Lut("nfet_g5v0d10v5", "tt")
    rx = 2 * ALPHA / GM
    peak = INPUT_PEAK * 2 / rx
    print(f"Rx = {rx:.0f} ohm, Rx peak current {peak * 1e6:.0f} uA, follower current {FOLLOWER_CURRENT * 1e6:.0f} uA")
    lowest = FOLLOWER_CURRENT * REFERENCE_LOW / REFERENCE
    print(f"follower current at the lowest bias {lowest * 1e6:.0f} uA")
    if lowest < 2 * peak:
        raise SystemExit("follower current at the lowest bias is under twice the peak Rx current")

    w1 = width(pfet, FOLLOWER_CURRENT, FOLLOWER_GM_ID, FOLLOWER_L, 0.75)
    w2 = width(pfet, FOLLOWER_CURRENT, SHUNT_GM_ID, SHUNT_L, MIRROR_VSD)
    ws = width(nfet, FOLLOWER_CURRENT + SHIFT_CURRENT, SINK_GM_ID, SINK_L, 1.3)
    print(f"M1 W = {w1:.0f} um L = {FOLLOWER_L}, M2 W = {w2:.0f} um L = {SHUNT_L}, sink W = {ws:.0f} um L = {SINK_L}")
    print(f"sink ratio {(FOLLOWER_CURRENT + SHIFT_CURRENT) / REFERENCE:.1f} to the 20 uA diode, "
          f"shift resistor {SHIFT / SHIFT_CURRENT / 1e3:.0f} kohm")

    # HEADROOM AT THE INPUT PEAKS
    # M1: Vsd1 = vin + Vsg1 + Vsg2 + SHIFT - vdd, smallest at the input trough and the lowest Vsg2.
    # M2 cascode: Vsd = (vdd - MIRROR_VSD) - (vin + Vsg1), smallest at the input peak.
    # Sink: Vds = vdd - Vsg2 - SHIFT, smallest at the highest Vsg2.
    swing = INPUT_PEAK / LOW_GM
    print("corner    Vsg1   Vsg2 lo/hi   M1 margin  M2c margin  sink Vds")
    for corner, vdd in CORNERS.items():
        p = Lut("pfet_g5v0d10v5", corner)
        gm_id1 = gm_id_at(p, FOLLOWER_CURRENT / w1, FOLLOWER_L, 0.75)
        vsg1 = p.lookup("vgs", L=FOLLOWER_L, vds=0.75, gm_id=gm_id1)
        vdsat1 = p.lookup("vdsat", L=FOLLOWER_L, vds=0.75, gm_id=gm_id1)
        vsg2 = []
        for current in (FOLLOWER_CURRENT - peak / LOW_GM, FOLLOWER_CURRENT + peak / LOW_GM):
            vsg2.append(p.lookup("vgs", L=SHUNT_L, vds=MIRROR_VSD,
                                 gm_id=gm_id_at(p, current / w2, SHUNT_L, MIRROR_VSD)))
        high = FOLLOWER_CURRENT + peak / LOW_GM
        gm_id_c = gm_id_at(p, high / w2, CASCODE_L, 0.5)
        vdsat_c = p.lookup("vdsat", L=CASCODE_L, vds=0.5, gm_id=gm_id_c)
        vin_low = vdd - HEADROOM - swing
        vin_high = vdd - HEADROOM + swing
        m1 = vin_low + vsg1 + vsg2[0] + SHIFT - vdd - vdsat1
        m2c = (vdd - MIRROR_VSD) - (vin_high + vsg1) - vdsat_c
        sink = vdd - vsg2[1] - SHIFT
        print(f"{corner:8s} {vsg1:6.3f} {vsg2[0]:6.3f}/{vsg2[1]:5.3f} {m1:10.3f} {m2c:11.3f} {sink:9.3f}")
    print(f"each margin must be at least {MARGIN} V; the headroom bench measures them at every corner")


def gm_id_at(lut, current_per_width, length, vds):
    """gm/ID at which the device carries current_per_width, by bisection on the table."""
    low, high = lut.gm_id_range(length, vds)
    low, high = low * 1.001, high * 0.999
    for _ in range(60):
        middle = 0.5 * (low + high)
        if lut.lookup("id_w", L=length, vds=vds, gm_id=middle) > current_per_width:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


if __name__ == "__main__":
    main()
