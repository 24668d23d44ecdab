from layout.common import HVI, NWELL, Block, Part, extent, place_row

NAME = "input_stage"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
SHIFT_RESISTOR = "sky130_fd_pr__res_high_po_0p69"
RX_RESISTOR = "sky130_fd_pr__res_high_po_1p41"
MIM = "sky130_fd_pr__cap_mim_m3_1"
WELL_GAP = 2.5                    # HV n-wells on different nets keep 2 um
NETS = ["vdd", "vinp", "vinn", "vbp", "po", "pbo", "ya", "yb", "xa", "xb", "ga", "gb",
        "sh", "da", "db", "ib_in", "vss"]

# SUPPLY TRACKS
# A supply track is fed from its end nearest the corridor. Its width keeps the drop to the farthest
# tap under 1 mV, as sizing/supply_tracks.py works it out.
WIDTHS = {"vdd": 16.0, "vss": 17.0}           # drops under 1 mV to the corridor, see sizing/supply_tracks.py

# MIRROR GROUP
# Units of two 20 um fingers; the sequence is mirrored about its centre, so the centroids of
# M2a, M2b and both copies coincide.
MIRROR_HALF = ["po", "a", "po", "b", "pb", "po", "a", "po", "b", "pb"]
MIRROR_UNITS = {"a": ("ga", "ya"), "b": ("gb", "yb"), "po": ("ga", "po"), "pb": ("gb", "pbo")}


def request(library):
    return {
        "follower": library.request(PFET, w=20, l=1, nf=10, viagb=100),
        "follower_dummy": library.request(PFET, w=20, l=1, nf=1, viagb=100),
        "mirror": library.request(PFET, w=20, l=1, nf=2, viagb=100),
        "cascode": library.request(PFET, w=20, l=1, nf=8, viagt=100),
        "shift_source": library.request(PFET, w=8, l=2, nf=1, viagb=100),
        "sink": library.request(NFET, w=19, l=2, nf=2, viagt=100),
        "bias_diode": library.request(NFET, w=4, l=2, nf=1, viagt=100),
        "rx": library.request(RX_RESISTOR, w=1.41, l=7.3, nx=3),
        "shift": library.request(SHIFT_RESISTOR, w=0.69, l=25.97, nx=8),
        "bypass": library.request(MIM, w=30, l=30),
    }


def build(library, names):
    block = Block(NAME)
    device = {key: library[name] for key, name in names.items()}

    def pfet(key, gate, source, drain, bulk=None, gap=1.0):
        return Part(device[key], "mos", gap=gap, gate=gate, source=source, drain=drain, bulk=bulk)

    def dummy(net, gap=1.0, key="follower_dummy"):
        return pfet(key, net, net, net, gap=gap)

    # FOLLOWER PAIR
    # M1a and M1b need wells on their own sources, so the pair is interleaved by whole wells.
    channel = Block.channel_height(NETS, WIDTHS) + 2.0
    follower_a = [dummy("xa"), pfet("follower", "vinp", "xa", "da", bulk="xa"), dummy("xa", WELL_GAP)]
    follower_b = [dummy("xb"), pfet("follower", "vinn", "xb", "db", bulk="xb"),
                  pfet("follower", "vinn", "xb", "db"), dummy("xb", WELL_GAP)]
    follower_c = [dummy("xa"), pfet("follower", "vinp", "xa", "da", bulk="xa"), dummy("xa", WELL_GAP)]
    pair = follower_a + follower_b + follower_c
    pair_width = sum(part.device.width + part.gap for part in pair) - WELL_GAP

    # NMOS ROW AND RX
    # Rx sits under the centre of the pair, between dummy stripes tied to vss, and the sinks are
    # mirrored about it.
    def sink(drain, gap=1.0):
        return Part(device["sink"], "mos", gap=gap, gate="ib_in", source="vss", drain=drain)

    left = [sink("da"), sink("db"), Part(device["bias_diode"], "mos", gate="ib_in", source="vss", drain="ib_in",
                                         bulk="vss", gap=3.0)]
    right = [Part(device["bias_diode"], "mos", gate="ib_in", source="vss", drain="sh"), sink("db"),
             sink("da", gap=3.0)]
    rx = [Part(device["rx"], "res", gap=3.0, chains=[("vss", "vss", 1), ("xa", "xb", 1), ("vss", "vss", 1)])]
    nmos_placed, x = place_row(block, left, 0.0, 0.0, "up")
    rx_placed, x = place_row(block, rx, x, 0.0, "up")
    rx_centre = rx_placed[0][1] + device["rx"].width / 2
    right_placed, bottom_x = place_row(block, right, x, 0.0, "up")
    left_placed = nmos_placed
    nmos_placed = left_placed + right_placed

    # FOLLOWER WELLS
    wells = []
    x_pair = rx_centre - pair_width / 2
    x = x_pair
    for group in (follower_a, follower_b, follower_c):
        placed, x = place_row(block, group, x, channel, "down")
        wells.append(placed)

    # SHIFT SOURCES AND MIRROR GROUP
    shared = [pfet("shift_source", "sh", "vdd", "sh", bulk="vdd"),
              pfet("shift_source", "sh", "vdd", "ga"),
              pfet("shift_source", "sh", "vdd", "gb"),
              dummy("vdd", key="mirror")]
    for unit in MIRROR_HALF + MIRROR_HALF[::-1]:
        gate, drain = MIRROR_UNITS[unit]
        shared.append(pfet("mirror", gate, "vdd", drain))
    shared.append(dummy("vdd", key="mirror"))
    placed, _ = place_row(block, shared, x, channel, "down")
    wells.append(placed)
    top = [p for group in wells for p in group]

    # CASCODES
    # The M2 cascodes sit in the NMOS row, each in its own well, to keep the rows even.
    x = bottom_x
    cascode_wells = []
    for gate_source, drain in (("ya", "xa"), ("yb", "xb")):
        placed, x = place_row(block, [pfet("cascode", "vbp", gate_source, drain, bulk=gate_source,
                                           gap=WELL_GAP)], x, 0.0, "up")
        cascode_wells.append(placed)
    bottom_x = x + 0.5

    # LEVEL SHIFT
    passives = [Part(device["shift"], "res", gap=3.0,
                     chains=[("vss", "vss", 1), ("ga", "da", 3), ("gb", "db", 3), ("vss", "vss", 1)]),
                Part(device["bypass"], "cap", top="da", bottom="ga", gap=2.0),
                Part(device["bypass"], "cap", top="db", bottom="gb", gap=2.0),
                Part(device["bypass"], "cap", top="db", bottom="gb", gap=2.0),
                Part(device["bypass"], "cap", top="da", bottom="ga", gap=2.0)]
    passive_placed, _ = place_row(block, passives, bottom_x, 0.0, "up")

    # WELLS
    for group in wells + cascode_wells:
        block.fill(NWELL, *extent(group))
    block.fill(HVI, *extent(top))
    block.fill(HVI, *extent(left_placed))
    block.fill(HVI, *extent(right_placed))

    # ROUTING
    bottom = nmos_placed + rx_placed + [p for group in cascode_wells for p in group] + passive_placed
    terminals = [t for p in top + bottom for t in p[3]]
    _, tracks = block.channel(channel - 1.0, terminals, NETS, WIDTHS)
    for port in ("vdd", "vss", "vinp", "vinn", "vbp", "po", "pbo", "ib_in"):
        y, width, left, right = tracks[port]
        block.label(port, left + 0.3, y)
    return block
