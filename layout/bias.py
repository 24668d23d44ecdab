from layout.common import HVI, NWELL, SUPPLY_WIDTH, Block, Part, extent, place_row

NAME = "bias"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# mirror and cascode units in common-centroid order, two fingers each
MIRROR = [("p1", "vdd"), ("p2", "vdd"), ("pi", "vdd"), ("po", "vdd"), ("ps", "vdd")]
CASCODE = [("nb", "p1"), ("pg", "p2"), ("ib_in", "pi"), ("ib_out", "po"), ("ib_sv", "ps")]
NETS = ["vdd", "pg", "pc", "p1", "p2", "pi", "po", "ps", "ib_in", "ib_out", "ib_sv",
        "sm", "sx", "nb", "ns", "vss"]

# SUPPLY TRACKS
# A supply track is fed from its end nearest the corridor. Its width keeps the drop to the farthest
# tap under 1 mV, as sizing/supply_tracks.py works it out.
WIDTHS = {"vdd": 1.6, "vss": SUPPLY_WIDTH}


def request(library):
    names = {
        "mirror": library.request(PFET, w=20, l=4, nf=1, viagb=100),
        "cascode": library.request(PFET, w=20, l=1, nf=1, viagb=100),
        "cascode_bias": library.request(PFET, w=2, l=4, nf=1, viagb=100),
        "pull_up": library.request(PFET, w=0.42, l=20, nf=1, viagb=100),
        "core": library.request(NFET, w=40, l=2, nf=1, viagt=100),
        "kick": library.request(NFET, w=2, l=1, nf=1, viagt=100),
        "r1": library.request(RESISTOR, w=1.41, l=17.14),
        "decoupling": library.request(MIM, w=20, l=20),
    }
    return names


def build(library, names):
    block = Block(NAME)
    device = {key: library[name] for key, name in names.items()}

    # PMOS ROW
    order = [0, 1, 2, 3, 4, 4, 3, 2, 1, 0]
    top = [Part(device["pull_up"], "mos", gate="vss", source="vdd", drain="sm", bulk="vdd"),
           Part(device["pull_up"], "mos", gate="vss", source="sm", drain="sx", bulk="vdd"),
           Part(device["cascode_bias"], "mos", gate="pc", source="vdd", drain="pc", bulk="vdd")]
    top += [Part(device["mirror"], "mos", gate="pg", source=MIRROR[k][1], drain=MIRROR[k][0])
            for k in order]
    top += [Part(device["cascode"], "mos", gate="pc", source=CASCODE[k][1], drain=CASCODE[k][0], gap=2.0)
            for k in order]
    top[-1].nets["bulk"] = "vdd"


    # NMOS ROW
    # MN1 sits among the sixteen MN2 fingers; the start-up pair and the passives follow.
    core = ["mn2"] * 4 + ["mn1"] + ["mn2"] * 8 + ["mn1"] + ["mn2"] * 4
    # The rings share one well or the substrate, so a few of them carry the bulk contact.
    bottom = [Part(device["core"], "mos", gate="nb", source="vss", drain="nb", bulk="vss") if k == "mn1"
              else Part(device["core"], "mos", gate="nb", source="ns", drain="pg")
              for k in core]
    bottom += [Part(device["core"], "mos", gate="nb", source="vss", drain="pc", bulk="vss"),
               Part(device["core"], "mos", gate="nb", source="vss", drain="sx"),
               Part(device["kick"], "mos", gate="sx", source="nb", drain="vdd", bulk="vss", gap=3.0),
               Part(device["r1"], "res", chains=[("ns", "vss", 1)], gap=3.0),
               Part(device["decoupling"], "cap", top="pg", bottom="vdd", gap=2.0),
               Part(device["decoupling"], "cap", top="pc", bottom="vdd", gap=2.0),
               Part(device["decoupling"], "cap", top="nb", bottom="vss", gap=2.0)]

    channel = Block.channel_height(NETS, WIDTHS) + 2.0
    bottom_placed, _ = place_row(block, bottom, 0.0, 0.0, "up")
    top_placed, _ = place_row(block, top, 0.0, channel, "down")

    # WELLS
    x0, y0, x1, y1 = extent(top_placed)
    block.fill(NWELL, x0, y0, x1, y1)
    block.fill(HVI, x0, y0, x1, y1)
    mos = [p for p in bottom_placed if p[0].kind == "mos"]
    x0, y0, x1, y1 = extent(mos)
    block.fill(HVI, x0, y0, x1, y1)

    # ROUTING
    terminals = [t for placed in (top_placed, bottom_placed) for p in placed for t in p[3]]
    _, tracks = block.channel(channel - 1.0, terminals, NETS, WIDTHS)
    for port in ("vdd", "vss", "ib_in", "ib_out", "ib_sv"):
        y, width, left, right = tracks[port]
        block.label(port, left + 0.3, y)
    return block
