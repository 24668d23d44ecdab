from layout.common import HVI, NWELL, SUPPLY_WIDTH, Block, Part, extent, place_row

NAME = "servo"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT = "sky130_fd_pr__res_high_po_0p35"
TRIM = "sky130_fd_pr__res_high_po_1p41"
MIM = "sky130_fd_pr__cap_mim_m3_1"
COUPLE_W, COUPLE_L = 15.0, 36.0     # xcouple, trim gate to cd while the gain is cut, long side down
DAMP = 21.2                       # xdamp_c, the output damper's two plates

# A 1 Mohm unit is eight stripes of 125 um, so every chain ends on the channel side.
STRIPE_L = 125
BALANCE_STRIPES, BALANCE_L = 10, 133.7
CHAINS = [("source_ref", "tail", 16), ("source_sense", "tail", 16),
          ("vdd", "load_diode", 24), ("vdd", "load_out", 24),
          ("out", "sense", 32), ("sense", "vref", 16)]
NETS = ["vdd", "load_diode", "load_out", "mirror", "cd", "gate", "reference", "sense", "source_ref",
        "source_sense", "tail", "ota", "runb", "ib_sv", "trim", "preset", "rsth", "rsthb", "run", "cut",
        "cutb", "trim_source_a", "trim_source_b", "trim_source_c", "replica_source", "out", "vref", "vss",
        "damp", "damp_switch"]
WELL_MARGIN = 2.8                 # pair rings to the deep n-well box
WELL_GAP = 6.0                    # deep n-well to any other n-well, rule 4.5 um


def request(library):
    return {
        "pair": library.request(NFET, w=20, l=4, nf=1, viagb=100),
        "load": library.request(PFET, w=6, l=8, nf=1, viagb=100),
        "trim": library.request(PFET, w=20, l=1, nf=2, viagb=100),
        "unit": library.request(NFET, w=20, l=2, nf=1, viagt=100),
        "tail": library.request(NFET, w=1, l=3, nf=1, viagt=100),
        "preset_p": library.request(PFET, w=2, l=0.5, nf=1, viagb=100),
        "preset_n": library.request(NFET, w=1, l=0.5, nf=1, viagt=100),
        "switch_n": library.request(NFET, w=1, l=0.5, nf=1, viagb=100),
        "couple": library.request(MIM, w=COUPLE_W, l=COUPLE_L),
        "damp": library.request(MIM, w=DAMP, l=DAMP),
        "bank": library.request(UNIT, w=0.35, l=STRIPE_L, nx=sum(c[2] for c in CHAINS)),
        "balance": library.request(UNIT, w=0.35, l=BALANCE_L, nx=BALANCE_STRIPES),
        "damp_resistor": library.request(UNIT, w=0.35, l=STRIPE_L, nx=8),
        "trim_resistor": library.request(TRIM, w=1.41, l=117),
        "plate": library.request(MIM, w=26.64, l=26.64),
    }


def build(library, names):
    block = Block(NAME)
    device = {key: library[name] for key, name in names.items()}
    widths = {"vdd": SUPPLY_WIDTH, "vss": 1.4}
    channel = Block.channel_height(NETS, widths) + 2.0

    # PAIR, LOAD AND TRIM ROW
    # Common centroid with a dummy at each end, in an isolated p-well tied to the tail.
    pair = [("tail", "tail", "tail"), ("reference", "source_ref", "mirror"),
            ("sense", "source_sense", "ota"), ("sense", "source_sense", "ota"),
            ("reference", "source_ref", "mirror"), ("tail", "tail", "tail")]
    parts = [Part(device["pair"], "mos", gate=g, source=s, drain=d, gap=1.5) for g, s, d in pair]
    parts[1].nets["bulk"] = "tail"
    pair_placed, x = place_row(block, parts, WELL_MARGIN, channel + WELL_MARGIN + 1.0, "down")
    px0, py0, px1, py1 = extent(pair_placed)
    ring = library.request("deep_nwell", w=round(px1 - px0 + 2 * WELL_MARGIN, 2),
                           h=round(py1 - py0 + 2 * WELL_MARGIN, 2))
    block.pending_rings.append((ring, px0 - WELL_MARGIN, py0 - WELL_MARGIN))
    x = px1 + WELL_MARGIN + WELL_GAP

    load = [("vdd", "vdd", "vdd"), ("mirror", "load_diode", "mirror"), ("mirror", "load_out", "ota"),
            ("mirror", "load_out", "ota"), ("mirror", "load_diode", "mirror"), ("vdd", "vdd", "vdd")]
    parts = [Part(device["load"], "mos", gate=g, source=s, drain=d, gap=1.5) for g, s, d in load]
    parts[0].nets["bulk"] = "vdd"
    parts.append(Part(device["preset_p"], "mos", gate="rsthb", source="preset", drain="cd", gap=2.0))
    parts.append(Part(device["preset_p"], "mos", gate="rsthb", source="preset", drain="gate", gap=2.0))
    parts.append(Part(device["preset_p"], "mos", gate="cut", source="cd", drain="gate", gap=2.0))
    parts.append(Part(device["preset_p"], "mos", gate="runb", source="ota", drain="cd", gap=2.0))
    parts.append(Part(device["preset_p"], "mos", gate="run", source="vdd", drain="runb", gap=4.0))
    load_placed, x = place_row(block, parts, x, channel, "down")
    block.fill(NWELL, *extent(load_placed))
    block.fill(HVI, *extent(load_placed))

    # Each trim unit and the replica sit in their own n-well tied to their source.
    trim = [("gate", "trim_source_a", "trim"), ("gate", "trim_source_b", "trim"),
            ("gate", "trim_source_c", "trim"), ("preset", "replica_source", "preset")]
    parts = [Part(device["trim"], "mos", gate=g, source=s, drain=d, bulk=s, gap=4.0) for g, s, d in trim]
    _, x = place_row(block, parts, x, channel, "down")

    # HOLD AND CUT SWITCHES
    switches = [("run", "ota", "cd"), ("run", "vss", "runb"), ("cutb", "cd", "gate"), ("rsth", "preset", "gate"),
                ("run", "vref", "damp_switch")]
    parts = [Part(device["switch_n"], "mos", gate=g, source=s, drain=d, gap=2.0) for g, s, d in switches]
    switch_placed, _ = place_row(block, parts, x, channel, "down")
    block.fill(HVI, *extent(switch_placed))

    # SINK AND PASSIVES ROW
    # The bias diode units sit among the sink units that copy them.
    nmos = [Part(device["unit"], "mos", gate="ib_sv", source="vss", drain="trim", bulk="vss"),
            Part(device["unit"], "mos", gate="ib_sv", source="vss", drain="ib_sv"),
            Part(device["unit"], "mos", gate="ib_sv", source="vss", drain="trim"),
            Part(device["unit"], "mos", gate="ib_sv", source="vss", drain="preset"),
            Part(device["unit"], "mos", gate="ib_sv", source="vss", drain="ib_sv"),
            Part(device["unit"], "mos", gate="ib_sv", source="vss", drain="trim"),
            Part(device["tail"], "mos", gate="ib_sv", source="vss", drain="tail", gap=2.0),
            Part(device["preset_n"], "mos", gate="rsth", source="preset", drain="cd", gap=4.0)]
    nmos_placed, x = place_row(block, nmos, 0.0, 0.0, "up")
    block.fill(HVI, *extent(nmos_placed))

    bank_x = x
    passives = [Part(device["bank"], "res", chains=CHAINS, gap=3.0),
                Part(device["balance"], "res", chains=[("vref", "reference", BALANCE_STRIPES)], gap=3.0)]
    passives += [Part(device["trim_resistor"], "res", chains=[("vdd", s, 1)], gap=2.0)
                 for s in ("trim_source_a", "trim_source_b", "trim_source_c", "replica_source")]
    passives.append(Part(device["damp_resistor"], "res", chains=[("damp", "damp_switch", 8)], gap=3.0))
    place_row(block, passives, x, 0.0, "up")

    # Cd lies over the resistor bodies, clear of the stripe ends on the channel side. Its last
    # column is the part on the trim gate.
    plate = device["plate"]
    top = -4.0
    block.mim_array(plate, bank_x, top - (4 * plate.height + 3 * 1.5), 4, 4, top="cd", bottom="vdd",
                    toward="up", column_tops=["cd", "cd", "cd", "gate"])

    # The coupling plate sits under the sink row, in the corner that the resistor bank leaves.
    couple = device["couple"]
    block.mim(couple, 1.0, -nmos_placed[0][0].device.height - 6.0 - couple.height, top="gate", bottom="cd",
              toward="up")

    # The damper's two plates sit beside it, on one bottom plate.
    damp = device["damp"]
    block.mim_array(damp, 1.0 + couple.width + 3.0, -nmos_placed[0][0].device.height - 6.0 - 2 * damp.height - 1.5,
                    1, 2, top="out", bottom="damp", toward="up")

    return block


def finish(library, block):
    for name, x, y in block.pending_rings:
        block.isolated_well(library[name], x, y, "vdd", 4.0)
    widths = {"vdd": SUPPLY_WIDTH, "vss": 1.4}
    channel = Block.channel_height(NETS, widths) + 2.0
    _, tracks = block.channel(channel - 1.0, block.terminals, NETS, widths)
    for port in ("vdd", "vss", "out", "vref", "trim", "rsth", "rsthb", "run", "cut", "cutb", "ib_sv"):
        y, width, left, right = tracks[port]
        block.label(port, left + 0.3, y)
    return block
