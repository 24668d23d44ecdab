from layout.common import HVI, NWELL, Block, Part, extent, place_row

NAME = "output_stage"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
NARROW_RESISTOR = "sky130_fd_pr__res_high_po_1p41"
WIDE_RESISTOR = "sky130_fd_pr__res_high_po_5p73"
MIM = "sky130_fd_pr__cap_mim_m3_1"
WELL_GAP = 2.5                    # HV n-wells on different nets keep 2 um
NETS = ["vdd", "pbo", "gp1", "boost", "boost_diode", "pk", "rsthb", "vbp", "vbpo", "po", "out", "no", "trim",
        "nd", "vbn", "vbno", "gn1", "gn2", "tail_po", "tail_pbo", "ib_out", "rsth", "vss"]

# SUPPLY TRACKS
# A supply track is fed from its end nearest the corridor. Its width keeps the drop to the farthest
# tap under 1 mV, as sizing/supply_tracks.py works it out.
WIDTHS = {"vdd": 3.2, "vss": 8.0, "out": 1.0}       # supply drops under 1 mV to the corridor

# NMOS MIRROR
# Units of two 20 um fingers, mirrored about the centre of the group.
MIRROR_HALF = ["no", "nd", "no"]


def request(library):
    return {
        "cascode": library.request(PFET, w=20, l=1, nf=16, viagb=100),
        "copy_cascode": library.request(PFET, w=20, l=1, nf=8, viagb=100),
        "generator_p1": library.request(PFET, w=9, l=1, nf=1, viagb=100),
        "source_p": library.request(PFET, w=8, l=2, nf=1, viagb=100),
        "source_p4": library.request(PFET, w=8, l=2, nf=4, viagb=100),
        "cut_p": library.request(PFET, w=2, l=0.5, nf=1, viagb=100),
        "mirror": library.request(NFET, w=20, l=1, nf=2, viagt=100),
        "diode_cascode": library.request(NFET, w=20, l=1, nf=4, viagt=100),
        "cascode_n": library.request(NFET, w=20, l=2, nf=16, viagt=100),
        "sink": library.request(NFET, w=4, l=2, nf=1, viagt=100),
        "pair": library.request(NFET, w=8, l=2, nf=1, viagt=100),
        "generator_n1": library.request(NFET, w=4.5, l=1, nf=1, viagt=100),
        "generator_n2": library.request(NFET, w=18, l=2, nf=2, viagt=100),
        "cut_n": library.request(NFET, w=2, l=0.5, nf=1, viagt=100),
        "rgp1": library.request(NARROW_RESISTOR, w=1.41, l=29.24, nx=4),
        "rgn1": library.request(NARROW_RESISTOR, w=1.41, l=22.6, nx=4),
        "rgn2": library.request(WIDE_RESISTOR, w=5.73, l=22.54, nx=4),
        "hold": library.request(MIM, w=20, l=20),
        "vbp_hold": library.request(MIM, w=30, l=30),
    }


def build(library, names):
    block = Block(NAME)
    device = {key: library[name] for key, name in names.items()}

    def mos(key, gate, source, drain, bulk=None, gap=1.0):
        return Part(device[key], "mos", gap=gap, gate=gate, source=source, drain=drain, bulk=bulk)

    channel = Block.channel_height(NETS, WIDTHS) + 2.0

    # PMOS ROW
    # XMpc, XMpbc and the generator diodes each sit in an n-well on their own source.
    groups = [
        [mos("cascode", "vbpo", "po", "out", bulk="po"), mos("cascode", "vbpo", "po", "out", gap=WELL_GAP)],
        [mos("copy_cascode", "vbp", "pbo", "trim", bulk="pbo", gap=WELL_GAP)],
        [mos("generator_p1", "vbp", "gp1", "vbp", bulk="gp1", gap=WELL_GAP)],
        [mos("source_p", "pk", "vdd", "pk", bulk="vdd"),
         mos("source_p", "pk", "vdd", "vbn"),
         mos("source_p4", "pk", "vdd", "vbno"),
         mos("source_p4", "boost_diode", "vdd", "boost_diode"),
         mos("source_p4", "boost_diode", "vdd", "boost"),
         mos("cut_p", "rsthb", "vdd", "vbpo", gap=3.0)],
    ]
    wells = []
    x = 0.0
    for group in groups:
        placed, x = place_row(block, group, x, channel, "down")
        wells.append(placed)
    holds = [Part(device["hold"], "cap", top="boost", bottom="vdd", gap=2.0),
             Part(device["hold"], "cap", top="vbno", bottom="vss", gap=2.0),
             Part(device["vbp_hold"], "cap", top="vbp", bottom="vdd", gap=2.0),
             Part(device["vbp_hold"], "cap", top="vbp", bottom="vdd", gap=2.0)]
    hold_placed, _ = place_row(block, holds, x, channel, "down")
    top = [p for group in wells for p in group]

    # NMOS ROW
    dummy = mos("mirror", "vss", "vss", "vss")
    mirror = [dummy]
    for unit in MIRROR_HALF + MIRROR_HALF[::-1]:
        drain = "nd" if unit == "nd" else "no"
        mirror.append(mos("mirror", "trim", "vss", drain))
    mirror.append(mos("mirror", "vss", "vss", "vss", bulk="vss", gap=2.0))
    nmos = mirror + [
        mos("diode_cascode", "vbn", "nd", "trim", gap=2.0),
        mos("cascode_n", "vbno", "no", "out", gap=2.0),
        mos("sink", "ib_out", "vss", "ib_out", bulk="vss"),
        mos("sink", "ib_out", "vss", "vbp"),
        mos("sink", "ib_out", "vss", "pk"),
        mos("sink", "ib_out", "vss", "tail_po"),
        mos("sink", "ib_out", "vss", "tail_pbo"),
        mos("sink", "ib_out", "vss", "vbpo", gap=2.0),

        # boost pairs, each input beside its own reference
        mos("pair", "po", "tail_po", "boost"),
        mos("pair", "gp1", "tail_po", "boost_diode"),
        mos("pair", "gp1", "tail_pbo", "boost_diode"),
        mos("pair", "pbo", "tail_pbo", "boost", gap=2.0),
        mos("mirror", "boost", "vbpo", "vdd", gap=2.0),
        mos("generator_n1", "vbn", "gn1", "vbn"),
        mos("generator_n2", "vbno", "gn2", "vbno"),
        mos("cut_n", "rsth", "vss", "vbno", gap=3.0),
    ]
    nmos_placed, x = place_row(block, nmos, 0.0, 0.0, "up")
    resistors = [Part(device["rgp1"], "res", gap=2.0, chains=[("vdd", "gp1", 4)]),
                 Part(device["rgn1"], "res", gap=2.0, chains=[("gn1", "vss", 4)]),
                 Part(device["rgn2"], "res", gap=2.0, chains=[("gn2", "vss", 4)]),
                 Part(device["hold"], "cap", top="vbn", bottom="vss", gap=2.0)]
    resistor_placed, _ = place_row(block, resistors, x, 0.0, "up")

    # WELLS
    for group in wells:
        block.fill(NWELL, *extent(group))
    block.fill(HVI, *extent(top))
    block.fill(HVI, *extent(nmos_placed))

    # ROUTING
    terminals = [t for placed in (top, hold_placed, nmos_placed, resistor_placed) for p in placed for t in p[3]]
    _, tracks = block.channel(channel - 1.0, terminals, NETS, WIDTHS)
    for port in ("vdd", "vss", "vbp", "po", "pbo", "trim", "rsth", "rsthb", "out", "ib_out"):
        y, width, left, right = tracks[port]
        block.label(port, left + 0.3, y)
    return block
