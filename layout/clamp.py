from layout.common import HVI, NWELL, SUPPLY_WIDTH, Block, Part, extent, place_row

NAME = "clamp"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_LV = "sky130_fd_pr__pfet_01v8"
NFET_LV = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po_5p73"
NETS = ["vdd", "vccd", "rst", "rstb_lv", "rst_lv", "shift", "shift_b", "rsth", "rsthb",
        "out", "tie", "vref", "vss"]


def request(library):
    return {
        "buffer_p": library.request(PFET_LV, w=1, l=0.15, nf=1, viagb=100),
        "buffer_n": library.request(NFET_LV, w=0.5, l=0.15, nf=1, viagt=100),
        "latch": library.request(PFET, w=0.42, l=2, nf=1, viagb=100),
        "shifter": library.request(NFET, w=4, l=0.5, nf=1, viagt=100),
        "driver_p": library.request(PFET, w=4, l=0.5, nf=1, viagb=100),
        "driver_n": library.request(NFET, w=2, l=0.5, nf=1, viagt=100),
        "switch_p": library.request(PFET, w=10, l=0.5, nf=4, viagb=100),
        "switch_n": library.request(NFET, w=10, l=0.5, nf=2, viagt=100),
        "rs": library.request(RESISTOR, w=5.73, l=10.57),
    }


def build(library, names):
    block = Block(NAME)
    device = {key: library[name] for key, name in names.items()}

    # PMOS ROW
    buffer_p = [Part(device["buffer_p"], "mos", gate="rst", source="vccd", drain="rstb_lv", bulk="vccd", gap=3.5),
                Part(device["buffer_p"], "mos", gate="rstb_lv", source="vccd", drain="rst_lv", gap=5.0)]
    high_p = [Part(device["latch"], "mos", gate="shift", source="vdd", drain="shift_b", bulk="vdd", gap=2.0),
              Part(device["latch"], "mos", gate="shift_b", source="vdd", drain="shift", gap=2.0),
              Part(device["driver_p"], "mos", gate="shift_b", source="vdd", drain="rsth", gap=2.0),
              Part(device["driver_p"], "mos", gate="shift", source="vdd", drain="rsthb", gap=2.0),
              Part(device["switch_p"], "mos", gate="rsthb", source="out", drain="tie", bulk="vdd")]

    # NMOS ROW
    buffer_n = [Part(device["buffer_n"], "mos", gate="rst", source="vss", drain="rstb_lv", bulk="vss", gap=3.5),
                Part(device["buffer_n"], "mos", gate="rstb_lv", source="vss", drain="rst_lv", gap=5.0)]
    high_n = [Part(device["shifter"], "mos", gate="rst_lv", source="vss", drain="shift_b", bulk="vss", gap=2.0),
              Part(device["shifter"], "mos", gate="rstb_lv", source="vss", drain="shift", gap=2.0),
              Part(device["driver_n"], "mos", gate="shift_b", source="vss", drain="rsth", gap=2.0),
              Part(device["driver_n"], "mos", gate="shift", source="vss", drain="rsthb", gap=2.0),
              Part(device["switch_n"], "mos", gate="rsth", source="out", drain="tie", gap=3.0),
              Part(device["rs"], "res", chains=[("tie", "vref", 1)])]

    widths = {"vdd": SUPPLY_WIDTH, "vss": SUPPLY_WIDTH, "out": 1.0, "tie": 1.0}
    channel = Block.channel_height(NETS, widths) + 2.0
    low_placed, x = place_row(block, buffer_n, 0.0, 0.0, "up")
    high_low_placed, _ = place_row(block, high_n, x, 0.0, "up")
    buffer_placed, x = place_row(block, buffer_p, 0.0, channel, "down")
    high_placed, _ = place_row(block, high_p, max(x, high_low_placed[0][1]), channel, "down")

    # WELLS
    for group in (buffer_placed, high_placed):
        block.fill(NWELL, *extent(group))
    block.fill(HVI, *extent(high_placed))
    block.fill(HVI, *extent([p for p in high_low_placed if p[0].kind == "mos"]))

    # ROUTING
    terminals = [t for placed in (low_placed, high_low_placed, buffer_placed, high_placed)
                 for p in placed for t in p[3]]
    _, tracks = block.channel(channel - 1.0, terminals, NETS, widths)
    for port in ("vdd", "vccd", "vss", "rst", "out", "vref", "rsth", "rsthb"):
        y, width, left, right = tracks[port]
        block.label(port, left + 0.3, y)
    return block
