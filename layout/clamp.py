from layout.common import (COLUMN_WIDTH, HVI, MET2, MET3, NWELL, SUPPLY_WIDTH, TRACK_SPACE, TRACK_WIDTH, VIA2,
                           Block, Part, extent, place_row, rect, square)

NAME = "clamp"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_LV = "sky130_fd_pr__pfet_01v8"
NFET_LV = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po_5p73"
NETS = ["vdd", "vccd", "rst", "hold", "slow", "rstb_lv", "rst_lv", "holdb_lv", "hold_lv", "slowb_lv",
        "cut_head", "cutb_lv", "cut_lv", "lvoff", "shift", "shift_b", "hshift", "hshift_b", "cshift",
        "cshift_b", "rsth", "rsthb", "run", "cut", "cutb", "out", "tie", "vref", "vss"]
WIDTHS = {"vdd": SUPPLY_WIDTH, "vss": SUPPLY_WIDTH, "out": 1.0, "tie": 1.0}

# Inner nodes of a series chain join the neighbouring devices on met2 across their gap and take no track.
LOCAL_NETS = ["cut_stack1", "cut_stack2"]

# Ports leave the cell on their own track, the logic inputs to the left and the rest to the right,
# so nothing may share a port's track on that side.
LEFT_PORTS = ["vccd", "rst", "hold", "slow"]
RIGHT_PORTS = ["vdd", "vss", "out", "vref", "rsth", "rsthb", "run", "cut", "cutb"]


def request(library):
    return {
        "buffer_p": library.request(PFET_LV, w=1, l=0.15, nf=1, viagb=100),
        "narrow_p": library.request(PFET_LV, w=0.42, l=0.15, nf=1, viagb=100),
        "weak_p": library.request(PFET_LV, w=0.42, l=1, nf=1, viagb=100),
        "buffer_n": library.request(NFET_LV, w=0.5, l=0.15, nf=1, viagt=100),
        "chain_n": library.request(NFET_LV, w=1.3, l=0.15, nf=1, viagt=100),
        "latch": library.request(PFET, w=0.42, l=2, nf=1, viagb=100),
        "shifter": library.request(NFET, w=4, l=0.5, nf=1, viagt=100),
        "pull_up": library.request(PFET, w=0.42, l=10, nf=1, viagb=100),
        "pull_down": library.request(NFET, w=0.42, l=1, nf=1, viagt=100),
        "driver_p": library.request(PFET, w=4, l=0.5, nf=1, viagb=100),
        "driver_n": library.request(NFET, w=2, l=0.5, nf=1, viagt=100),
        "mode_p": library.request(PFET, w=1, l=0.5, nf=1, viagb=100),
        "mode_n": library.request(NFET, w=0.5, l=0.5, nf=1, viagt=100),
        "switch_p": library.request(PFET, w=10, l=0.5, nf=4, viagb=100),
        "switch_n": library.request(NFET, w=10, l=0.5, nf=2, viagt=100),
        "rs": library.request(RESISTOR, w=5.73, l=10.57),
    }


def rows(block, device, channel):
    """Place the NMOS row facing up from y = 0 and the PMOS row facing down from y = channel."""
    def mos(key, gate, source, drain, bulk=None, gap=2.0):
        return Part(device[key], "mos", gap=gap, gate=gate, source=source, drain=drain, bulk=bulk)

    # PMOS ROW
    buffer_p = [mos("buffer_p", "rst", "vccd", "rstb_lv", bulk="vccd", gap=2.5),
                mos("buffer_p", "rstb_lv", "vccd", "rst_lv", gap=2.0),
                mos("buffer_p", "hold", "vccd", "holdb_lv", gap=2.0),
                mos("buffer_p", "holdb_lv", "vccd", "hold_lv", gap=2.5),
                mos("buffer_p", "slow", "vccd", "slowb_lv", gap=2.0),
                mos("weak_p", "rst_lv", "vccd", "cut_head", gap=1.0),
                mos("narrow_p", "slowb_lv", "cut_head", "cut_lv", gap=2.0),
                mos("narrow_p", "holdb_lv", "cut_lv", "cut_head", gap=2.0),
                mos("narrow_p", "cutb_lv", "cut_head", "cut_lv", gap=2.0),
                mos("buffer_p", "cut_lv", "vccd", "cutb_lv", gap=5.0)]
    high_p = [mos("latch", "shift", "vdd", "shift_b", bulk="vdd"),
              mos("latch", "shift_b", "vdd", "shift"),
              mos("latch", "hshift", "vdd", "hshift_b"),
              mos("latch", "hshift_b", "vdd", "hshift"),
              mos("latch", "cshift", "vdd", "cshift_b"),
              mos("latch", "cshift_b", "vdd", "cshift"),
              mos("pull_up", "vccd", "vdd", "lvoff"),
              mos("driver_p", "shift_b", "vdd", "rsth"),
              mos("driver_p", "shift", "vdd", "rsthb"),
              mos("mode_p", "hshift", "vdd", "run"),
              mos("mode_p", "cshift_b", "vdd", "cut"),
              mos("mode_p", "cshift", "vdd", "cutb"),
              Part(device["switch_p"], "mos", gate="rsthb", source="out", drain="tie", bulk="vdd")]

    # NMOS ROW
    buffer_n = [mos("buffer_n", "rst", "vss", "rstb_lv", bulk="vss", gap=3.0),
                mos("buffer_n", "rstb_lv", "vss", "rst_lv", gap=3.0),
                mos("buffer_n", "hold", "vss", "holdb_lv", gap=2.5),
                mos("buffer_n", "holdb_lv", "vss", "hold_lv", gap=2.0),
                mos("buffer_n", "slow", "slowb_lv", "vss", gap=2.0),
                mos("buffer_n", "rst_lv", "vss", "cut_lv", gap=2.0),
                mos("chain_n", "cutb_lv", "cut_lv", "cut_stack2", gap=1.0),
                mos("chain_n", "holdb_lv", "cut_stack2", "cut_stack1", gap=1.0),
                mos("chain_n", "slowb_lv", "cut_stack1", "vss", gap=1.0),
                mos("buffer_n", "cut_lv", "vss", "cutb_lv", gap=5.0)]
    high_n = [mos("shifter", "rst_lv", "vss", "shift_b", bulk="vss"),
              mos("shifter", "rstb_lv", "vss", "shift"),
              mos("shifter", "hold_lv", "vss", "hshift_b"),
              mos("shifter", "holdb_lv", "vss", "hshift"),
              mos("shifter", "cut_lv", "vss", "cshift_b"),
              mos("shifter", "cutb_lv", "vss", "cshift"),
              mos("driver_n", "vccd", "vss", "lvoff"),
              mos("pull_down", "lvoff", "vss", "shift_b"),
              mos("pull_down", "lvoff", "vss", "hshift"),
              mos("pull_down", "lvoff", "vss", "cshift"),
              mos("driver_n", "shift_b", "vss", "rsth"),
              mos("driver_n", "shift", "vss", "rsthb"),
              mos("mode_n", "hshift", "vss", "run"),
              mos("mode_n", "cshift_b", "vss", "cut"),
              mos("mode_n", "cshift", "vss", "cutb"),
              Part(device["switch_n"], "mos", gate="rsth", source="out", drain="tie", gap=3.0),
              Part(device["rs"], "res", chains=[("tie", "vref", 1)])]

    low_placed, x = place_row(block, buffer_n, 0.0, 0.0, "up")
    high_low_placed, _ = place_row(block, high_n, x, 0.0, "up")
    buffer_placed, x = place_row(block, buffer_p, 0.0, channel, "down")
    high_placed, _ = place_row(block, high_p, max(x, high_low_placed[0][1]), channel, "down")

    # WELLS
    for group in (buffer_placed, high_placed):
        block.fill(NWELL, *extent(group))
    block.fill(HVI, *extent(high_placed))
    block.fill(HVI, *extent([p for p in high_low_placed if p[0].kind == "mos"]))
    return [t for placed in (low_placed, high_low_placed, buffer_placed, high_placed) for p in placed for t in p[3]]


def build(library, names):
    device = {key: library[name] for key, name in names.items()}

    # The devices' places along the rows do not depend on the channel's height, so a first
    # placement gives the spans that set the tracks.
    slots = share_tracks(join_local(Block(NAME), rows(Block(NAME), device, 0.0)))
    channel = sum(max(WIDTHS.get(net, TRACK_WIDTH) for net in slot) + TRACK_SPACE for slot in slots) + 2.0
    block = Block(NAME)
    terminals = join_local(block, rows(block, device, channel))

    # ROUTING
    tracks = route(block, channel - 1.0, terminals, slots)
    for port in LEFT_PORTS + RIGHT_PORTS:
        y, width, left, right = tracks[port]
        block.label(port, left + 0.3, y)
    return block


def join_local(block, terminals):
    """Strap each local net between its two terminals and return the terminals left for the channel."""
    for net in LOCAL_NETS:
        pair = [t for t in terminals if t.net == net]
        if len(pair) != 2 or abs(pair[0].y - pair[1].y) > 0.001:
            raise RuntimeError(f"{NAME}: {net} must join two terminals at one height")
        block.strap(min(t.x for t in pair), max(t.x for t in pair), pair[0].y)
    return [t for t in terminals if t.net not in LOCAL_NETS]


# SHARED TRACKS
# The channel of common.py gives every net a track of its own. Most of the clamp's nets run only a
# few devices along, so nets whose spans lie apart share a track height here.
def share_tracks(terminals):
    """Group the nets into track heights, top to bottom, with vdd first and vss last."""
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal.net, (terminal.low, terminal.high))
        spans[terminal.net] = (min(low, terminal.low), max(high, terminal.high))
    edge = 1e6
    for net in LEFT_PORTS:
        spans[net] = (-edge, spans[net][1])
    for net in RIGHT_PORTS:
        spans[net] = (spans[net][0], edge)

    slots = [["vdd"]]
    ends = [spans["vdd"][1]]
    starts = [spans["vdd"][0]]
    for net in sorted((n for n in NETS if n not in ("vdd", "vss")), key=lambda n: spans[n][0]):
        low, high = spans[net]
        for index, slot in enumerate(slots):
            # a track reaches 0.5 um past its outer columns and keeps 0.5 um from the next
            if low - 1.5 > ends[index] or high + 1.5 < starts[index]:
                slot.append(net)
                ends[index] = max(ends[index], high)
                starts[index] = min(starts[index], low)
                break
        else:
            slots.append([net])
            ends.append(high)
            starts.append(low)
    return slots + [["vss"]]


def route(block, y_top, terminals, slots):
    """Join each terminal to its net's met2 track with a met3 column, as the channel of common.py does."""
    tracks = {}
    y = y_top
    for slot in slots:
        height = max(WIDTHS.get(net, TRACK_WIDTH) for net in slot)
        y -= TRACK_SPACE / 2 + height / 2
        for net in slot:
            tracks[net] = (y, WIDTHS.get(net, TRACK_WIDTH))
        y -= height / 2 + TRACK_SPACE / 2

    used = []
    columns = {}
    for terminal in sorted(terminals, key=lambda t: (t.high - t.low, t.x)):
        track_y, width = tracks[terminal.net]
        y0, y1 = sorted((track_y, terminal.y))
        x = block.free_column(terminal, y0 - 0.2, y1 + 0.2, used)
        if abs(x - terminal.x) > 0.01:
            block.strap(min(x, terminal.x), max(x, terminal.x), terminal.y)
        square(block.cell, VIA2, x, terminal.y, 0.2)
        square(block.cell, MET2, x, terminal.y, 0.37)
        rect(block.cell, MET3, x - COLUMN_WIDTH / 2, y0 - 0.2, x + COLUMN_WIDTH / 2, y1 + 0.2)
        square(block.cell, VIA2, x, track_y, 0.2)
        used.append((x - COLUMN_WIDTH / 2, y0 - 0.2, x + COLUMN_WIDTH / 2, y1 + 0.2, terminal.net))
        columns.setdefault(terminal.net, []).append(x)

    for net, xs in columns.items():
        track_y, width = tracks[net]
        rect(block.cell, MET2, min(xs) - 0.5, track_y - width / 2, max(xs) + 0.5, track_y + width / 2)
        tracks[net] = (track_y, width, min(xs) - 0.5, max(xs) + 0.5)
    return tracks
