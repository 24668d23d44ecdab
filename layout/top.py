import functools
import math

import gdstk

from layout.common import MET2, MET2_LABEL, MET3, VIA2, Block, rect, snap

NAME = "bedeit"
MET3_LABEL = (70, 5)
GAP = 2.5                         # between the stacked stages and the bias
WELL_GAP = 5.0                    # over the servo, whose deep n-well reaches its top edge
CLEAR = 1.5                       # leaf outline to corridor metal
CHANNEL_CLEAR = 2.0               # between the channels of the two columns
SPACE = 0.3                       # met2 and met3 spacing kept by the checks below

# CORRIDOR
# Columns from the servo's side to the stages' side. The vss strap lies between the sense line and
# the reset lines, and the vdd strap between the bias lines and the signal group.
CORRIDOR = [("out", 1.0), ("vref", 0.4), ("trim", 0.4), ("vss", 6.0), ("rsth", 0.4), ("rsthb", 0.4),
            ("run", 0.4), ("cut", 0.4), ("cutb", 0.4), ("ib_sv", 0.4), ("ib_out", 0.4), ("ib_in", 0.4), ("vdd", 4.0), ("vbp", 0.4), ("pbo", 0.4),
            ("po", 0.4), ("vinn", 0.4), ("vinp", 0.4)]
COLUMN_SPACE = 0.8
STRAP_SPACE = 1.5                 # keeps the straps clear of the wide-metal rules

# PORTS
TOP_EDGE = ["out", "vref", "vinn", "vinp"]
SUPPLY_EDGES = ["vdd", "vss"]          # both ends, so that each strap is fed from both
CLAMP_EDGE = ["vccd", "rst", "hold", "slow"]

# Ports that each leaf brings out to the corridor. The clamp's other two are top ports on its far side.
LEAVES = {
    "servo": ["vdd", "vss", "out", "vref", "trim", "rsth", "rsthb", "run", "cut", "cutb", "ib_sv"],
    "clamp": ["vdd", "vss", "out", "vref", "rsth", "rsthb", "run", "cut", "cutb"],
    "input_stage": ["vdd", "vss", "vinp", "vinn", "vbp", "po", "pbo", "ib_in"],
    "output_stage": ["vdd", "vss", "vbp", "po", "pbo", "trim", "rsth", "rsthb", "out", "ib_out"],
    "bias": ["vdd", "vss", "ib_in", "ib_out", "ib_sv"],
}


class Placed:
    """A leaf cell placed in the top cell, optionally mirrored left to right."""

    def __init__(self, block, x, y, mirrored=False):
        self.block = block
        self.x, self.y = snap(x), snap(y)
        self.mirrored = mirrored
        self.reference = gdstk.Reference(block.cell, (self.x, self.y), rotation=math.pi if mirrored else 0,
                                         x_reflection=mirrored)
        (self.x0, self.y0), (self.x1, self.y1) = self.reference.bounding_box()
        self.tracks = {}
        metal = [p.bounding_box() for p in block.cell.polygons if (p.layer, p.datatype) == MET2]
        for label in block.cell.labels:
            inside = [b for b in metal if b[0][0] <= label.origin[0] <= b[1][0] and b[0][1] <= label.origin[1] <= b[1][1]]
            (tx0, ty0), (tx1, ty1) = max(inside, key=lambda b: b[1][0] - b[0][0])
            left, right = sorted((self.map_x(tx0), self.map_x(tx1)))
            self.tracks[label.text] = (snap(self.y + (ty0 + ty1) / 2), round(ty1 - ty0, 3), left, right)

    def map_x(self, x):
        return self.x - x if self.mirrored else self.x + x

    @functools.cached_property
    def met2(self):
        """The leaf's met2, flattened, as boxes in the top cell."""
        boxes = []
        for polygon in self.block.cell.get_polygons(layer=MET2[0], datatype=MET2[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            left, right = sorted((self.map_x(x0), self.map_x(x1)))
            boxes.append((left, self.y + y0, right, self.y + y1))
        return boxes


def place(block, x, y, align, mirrored=False):
    """Place a leaf with its right (or left) outline on x and its origin at height y."""
    (x0, _), (x1, _) = block.cell.bounding_box()
    if align == "right":
        return Placed(block, x - (-x0 if mirrored else x1), y, mirrored)
    return Placed(block, x + (x1 if mirrored else -x0), y, mirrored)


def stack_down(block, above, x, align, mirrored=False):
    """Place a leaf GAP under another one."""
    return place(block, x, above.y0 - GAP - block.cell.bounding_box()[1][1], align, mirrored)


def stack_up(block, below, x, align, mirrored=False, gap=GAP):
    """Place a leaf a gap over another one."""
    return place(block, x, below.y1 + gap - block.cell.bounding_box()[0][1], align, mirrored)


def via_array(cell, x0, y0, x1, y1):
    """Fill the overlap of a met2 stub and a met3 column with via2."""
    margin, size, pitch = 0.1, 0.2, 0.4
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    start_x = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    start_y = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            cx, cy = start_x + i * pitch, start_y + j * pitch
            rect(cell, VIA2, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def check_path(placed, net, side):
    """Refuse a stub whose way out of its leaf passes another met2 shape."""
    y, width, left, right = placed.tracks[net]
    if side == "right":
        x0, x1 = right + 0.01, placed.x1
    else:
        x0, x1 = placed.x0, left - 0.01
    y0, y1 = y - width / 2 - SPACE, y + width / 2 + SPACE
    for bx0, by0, bx1, by1 in placed.met2:
        if bx0 < x1 and bx1 > x0 and by0 < y1 and by1 > y0:
            raise RuntimeError(f"{NAME}: {net} of {placed.block.name} cannot leave on met2 at y = {y:.2f}, "
                               f"a shape lies at x = {bx0:.2f} to {bx1:.2f}")


def build(blocks):
    top = Block(NAME)

    # FLOORPLAN
    # The stages and the bias stack right of the corridor, the servo and the clamp left of it. The
    # servo's channel sits just over the output stage's, so out and trim cross the corridor almost
    # straight, and the servo and the clamp stay within the height of the right column. The input
    # stage and the bias are mirrored to bring their corridor ports near it.
    left_width = max(blocks[n].cell.bounding_box()[1][0] - blocks[n].cell.bounding_box()[0][0]
                     for n in ("servo", "clamp"))
    corridor_left = left_width + CLEAR
    x = corridor_left + CLEAR
    columns = {}
    previous = None
    for net, width in CORRIDOR:
        if previous is not None:
            x += STRAP_SPACE if max(width, previous) > 1.0 else COLUMN_SPACE
        columns[net] = (snap(x + width / 2), width)
        x += width
        previous = width
    corridor_right = x + CLEAR

    output = place(blocks["output_stage"], corridor_right, 0.0, "left")
    right = {"input_stage": stack_up(blocks["input_stage"], output, corridor_right, "left", mirrored=True),
             "output_stage": output,
             "bias": stack_down(blocks["bias"], output, corridor_right, "left", mirrored=True)}
    highest = max(track[0] + track[1] / 2 for net, track in output.tracks.items() if net in LEAVES["output_stage"])
    lowest = min(track[0] - track[1] / 2 for net, track in Placed(blocks["servo"], 0, 0).tracks.items()
                 if net in LEAVES["servo"])
    servo = place(blocks["servo"], corridor_left - CLEAR, highest + CHANNEL_CLEAR - lowest, "right")
    left = {"servo": servo, "clamp": stack_up(blocks["clamp"], servo, corridor_left - CLEAR, "right", gap=WELL_GAP)}
    if left["clamp"].y1 > right["input_stage"].y1 or servo.y0 < right["bias"].y0:
        raise RuntimeError(f"{NAME}: the servo and the clamp reach past the height of the stages and the bias")
    placed = {**left, **right}
    for item in placed.values():
        top.cell.add(item.reference)
        top.subcells[item.block.name] = item.block.cell
        top.subcells.update(item.block.subcells)

    x_low = min(p.x0 for p in placed.values())
    y_low = min(p.y0 for p in placed.values())
    y_high = max(p.y1 for p in placed.values())

    # STUBS
    # Every corridor port leaves its leaf on met2 at its own track's height and lands on its column.
    spans = {net: [] for net in columns}
    stubs = []
    for name, item in placed.items():
        side = "right" if name in left else "left"
        for net in LEAVES[name]:
            y, width, track_left, track_right = item.tracks[net]
            check_path(item, net, side)
            cx, cw = columns[net]
            if side == "right":
                x0, x1 = track_right - 0.3, cx + cw / 2 + 0.2
            else:
                x0, x1 = cx - cw / 2 - 0.2, track_left + 0.3
            stubs.append((net, x0, y - width / 2, x1, y + width / 2))
            rect(top.cell, MET2, x0, y - width / 2, x1, y + width / 2)
            spans[net] += [y - width / 2, y + width / 2]

    # Stubs of one net that overlap on their column share one via array, so no two cuts meet.
    landings = {}
    for net, _, y0, _, y1 in sorted(stubs, key=lambda stub: stub[2]):
        merged = landings.setdefault(net, [])
        if merged and y0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], y1))
        else:
            merged.append((y0, y1))
    for net, merged in landings.items():
        cx, cw = columns[net]
        for y0, y1 in merged:
            via_array(top.cell, cx - cw / 2, y0, cx + cw / 2, y1)

    for i, (net, ax0, ay0, ax1, ay1) in enumerate(stubs):
        for other, bx0, by0, bx1, by1 in stubs[i + 1:]:
            if net != other and ax0 < bx1 + SPACE and bx0 < ax1 + SPACE and ay0 < by1 + SPACE and by0 < ay1 + SPACE:
                raise RuntimeError(f"{NAME}: the stubs of {net} and {other} meet near y = {ay0:.2f}")

    # COLUMNS AND TOP PORTS
    for net in TOP_EDGE:
        spans[net].append(y_high)
    for net in SUPPLY_EDGES:
        spans[net] += [y_low, y_high]
    for net, (cx, cw) in columns.items():
        rect(top.cell, MET3, cx - cw / 2, min(spans[net]), cx + cw / 2, max(spans[net]))
    for net in TOP_EDGE:
        cx, _ = columns[net]
        top.cell.add(gdstk.Label(net, (cx, snap(y_high - 0.5)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    for net in SUPPLY_EDGES:
        cx, _ = columns[net]
        for y in (y_low + 0.5, y_high - 0.5):
            top.cell.add(gdstk.Label(net, (cx, snap(y)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # The clamp's logic supply and inputs leave on its far side, out to the cell's left edge.
    clamp = placed["clamp"]
    for net in CLAMP_EDGE:
        y, width, track_left, _ = clamp.tracks[net]
        check_path(clamp, net, "left")
        rect(top.cell, MET2, x_low, y - width / 2, track_left + 0.3, y + width / 2)
        top.cell.add(gdstk.Label(net, (snap(x_low + 0.3), y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    return top
