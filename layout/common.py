import os
import shutil
import subprocess
from pathlib import Path

import gdstk

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
HVI = (75, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

GRID = 0.005
COLUMN_WIDTH = 0.4                # met3, leaves 0.1 around a via2
COLUMN_SPACE = 0.4                # met3 rule is 0.3
TRACK_WIDTH = 0.5
TRACK_SPACE = 0.5
SUPPLY_WIDTH = 1.2

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size, height=None):
    x, y = snap(x), snap(y)
    height = size if height is None else height
    rect(cell, layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)


# DEVICE GENERATION
class Device:
    """One generated cell, with the places where its terminals can be reached."""

    def __init__(self, name, kind, cell):
        self.name = name
        self.kind = kind
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0


class DeviceLibrary:
    """Collects every distinct device, draws all of them in one Magic run and reads them back."""

    def __init__(self, workdir):
        self.workdir = Path(workdir)
        self.requests = {}
        self.devices = {}

    def request(self, generator, **params):
        key = (generator, tuple(sorted(params.items())))
        if key not in self.requests:
            words = [generator.replace("sky130_fd_pr__", "")]
            words += [f"{k}{v}" for k, v in sorted(params.items())]
            name = "_".join(words).replace(".", "p").replace("-", "m")
            self.requests[key] = name
        return self.requests[key]

    def generate(self):
        """Draw the requests not drawn yet; the first call starts from an empty folder."""
        if not self.devices and self.workdir.exists():
            shutil.rmtree(self.workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        pending = {key: name for key, name in self.requests.items() if name not in self.devices}
        if not pending:
            return

        script = ["proc draw {name generator params} {",
                  "    load $name -silent",
                  "    box values 0 0 0 0",
                  "    set p [dict merge [sky130::${generator}_defaults] $params]",
                  "    sky130::${generator}_draw $p",
                  "    save $name",
                  "    gds write $name.gds",
                  "}",
                  "proc isolate {name width height} {",
                  "    load $name -silent",
                  "    box values 0 0 0 0",
                  "    box size ${width}um ${height}um",
                  "    sky130::mvdeep_nwell_draw",
                  "    save $name",
                  "    gds write $name.gds",
                  "}"]
        for (generator, params), name in pending.items():
            if generator == "deep_nwell":
                values = dict(params)
                script.append(f"isolate {name} {values['w']} {values['h']}")
            else:
                values = " ".join(f"{k} {v}" for k, v in params)
                script.append(f"draw {name} {generator} {{{values}}}")
        script.append("quit -noprompt")
        run = len(list(self.workdir.glob("draw*.tcl")))
        (self.workdir / f"draw{run}.tcl").write_text("\n".join(script) + "\n")

        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"draw{run}.tcl"],
                                cwd=self.workdir, capture_output=True, text=True)
        (self.workdir / f"magic{run}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"Magic failed drawing devices, see {self.workdir / f'magic{run}.log'}")

        for (generator, _), name in pending.items():
            path = self.workdir / f"{name}.gds"
            if not path.exists():
                raise RuntimeError(f"Magic wrote no {path.name}, see {self.workdir / 'magic.log'}")
            cells = [c for c in gdstk.read_gds(str(path)).cells if c.name == name]
            if len(cells) != 1:
                raise RuntimeError(f"{path.name} does not hold exactly one cell {name}")
            kind = ("mos" if "fet" in generator else "res" if "res" in generator
                    else "well" if generator == "deep_nwell" else "cap")
            self.devices[name] = Device(name, kind, cells[0])

    def __getitem__(self, name):
        return self.devices[name]


def shapes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return boxes


# TERMINALS
class Terminal:
    """A via stack that can reach a met3 column anywhere in [low, high] along its met2 strap."""

    def __init__(self, net, x, y, low, high, layer=MET1):
        self.net = net
        self.x, self.y = snap(x), snap(y)
        self.low, self.high = snap(low), snap(high)
        self.layer = layer


class Block:
    """A leaf cell: placed devices, the terminals they expose, and met2 channels between rows."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.terminals = []
        self.blockages = []          # met3 rectangles that a column must keep clear of
        self.pending_rings = []      # deep n-well rings drawn once the devices' sizes are known
        self.subcells = {}

    def place(self, device, x, y):
        """Place a device with its bounding box's lower left corner at (x, y)."""
        ox, oy = x - device.x0, y - device.y0
        self.cell.add(gdstk.Reference(device.cell, (snap(ox), snap(oy))))
        self.subcells[device.name] = device.cell
        return snap(ox), snap(oy)

    # MOS
    def mos(self, device, x, y, gate, source, drain, bulk=None, toward="down", reach=0.0):
        """Place a transistor and expose its terminals; toward is the side of its channel."""
        ox, oy = self.place(device, x, y)
        cell = device.cell
        diff = shapes(cell, DIFF)[0]
        taps = shapes(cell, TAP)
        metal = shapes(cell, MET1)
        stripes = sorted([m for m in metal if m[1] >= diff[1] - 0.01 and m[3] <= diff[3] + 0.01],
                         key=lambda m: m[0])
        def on_ring(m):
            return any(t[0] <= m[2] and t[2] >= m[0] and t[1] <= m[3] and t[3] >= m[1] for t in taps)

        if toward == "down":
            pads = [m for m in metal if diff[1] - 1.0 < m[3] < diff[1] and not on_ring(m)]
        else:
            pads = [m for m in metal if diff[3] < m[1] < diff[3] + 1.0 and not on_ring(m)]
        pads.sort(key=lambda m: m[0])

        # The generator's gate pads of a short device are under the met1 area rule, so every pad
        # is grown outward to 0.32 um.
        for m in metal:
            if not on_ring(m) and (m[3] < diff[1] or m[1] > diff[3]) and (m[2] - m[0]) * (m[3] - m[1]) < 0.09:
                if m[3] < diff[1]:
                    rect(self.cell, MET1, m[0] + ox, m[3] + oy - 0.32, m[2] + ox, m[3] + oy)
                else:
                    rect(self.cell, MET1, m[0] + ox, m[1] + oy, m[2] + ox, m[1] + oy + 0.32)
        left, right = device.x0 + ox - reach, device.x1 + ox + reach

        # gate bar over the pads, via pushed outward
        bar = (pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])
        rect(self.cell, MET1, bar[0] + ox, bar[1] + oy, bar[2] + ox, bar[3] + oy)
        gate_x = (pads[0][0] + pads[0][2]) / 2 + ox
        if toward == "down":
            gate_y = bar[3] + oy - 0.16
        else:
            gate_y = bar[1] + oy + 0.16
        gate_x, gate_y = snap(gate_x), snap(gate_y)
        self.stack_m1_m2(gate_x, gate_y)
        self.terminals.append(Terminal(gate, gate_x, gate_y, left + 0.3, right - 0.3))
        rect(self.cell, MET1, gate_x - 0.16, gate_y - 0.16, gate_x + 0.16, gate_y + 0.16)

        # source and drain straps
        centre = (diff[1] + diff[3]) / 2 + oy
        height = diff[3] - diff[1]
        sources = stripes[0::2]
        drains = stripes[1::2]
        if height >= 1.4:
            ys, yd = centre + height / 4, centre - height / 4
            if toward == "up":
                ys, yd = yd, ys
            s_range = (left + 0.3, right - 0.3)
            d_range = (left + 0.3, right - 0.3)
        else:
            ys = yd = centre
            s_range = (left + 0.3, sources[0][0] + ox - 0.1)
            d_range = (drains[-1][2] + ox + 0.1, right - 0.3)
        for stripes_of, y, net, span in ((sources, ys, source, s_range), (drains, yd, drain, d_range)):
            # Narrow landings keep 0.14 um between the source and drain of a short channel.
            xs = [snap((m[0] + m[2]) / 2 + ox) for m in stripes_of]
            y = snap(y)
            for sx in xs:
                square(self.cell, MET1, sx, y, 0.26, 0.37)
                square(self.cell, VIA1, sx, y, 0.15)
                square(self.cell, MET2, sx, y, 0.26, 0.37)
            self.strap(min(xs), max(xs), y)
            self.terminals.append(Terminal(net, xs[0], y, span[0], span[1], layer=MET2))

        # bulk from the guard ring bar
        if bulk is not None:
            if toward == "down":
                bars = [m for m in metal if m[3] < diff[1] and m[2] - m[0] > 1.0 and on_ring(m)]
                bar = min(bars, key=lambda m: m[1])
                by = bar[1] + oy - 0.09 + 0.16
            else:
                bars = [m for m in metal if m[1] > diff[3] and m[2] - m[0] > 1.0 and on_ring(m)]
                bar = max(bars, key=lambda m: m[3])
                by = bar[3] + oy + 0.09 - 0.16
            bx, by = snap((bar[0] + bar[2]) / 2 + ox), snap(by)
            rect(self.cell, MET1, bx - 0.16, by - 0.16, bx + 0.16, by + 0.16)
            self.stack_m1_m2(bx, by)
            self.terminals.append(Terminal(bulk, bx, by, bar[0] + ox + 0.2, bar[2] + ox - 0.2))
        return ox, oy

    def stack_m1_m2(self, x, y):
        square(self.cell, VIA1, x, y, 0.15)
        square(self.cell, MET2, x, y, 0.32)

    def strap(self, x0, x1, y):
        if x1 > x0:
            rect(self.cell, MET2, x0, y - 0.185, x1, y + 0.185)

    # RESISTORS
    def resistor_bank(self, device, x, y, chains, toward="down"):
        """Place a bank of stripes; chains lists (first net, last net, count) from left to right.

        Neighbouring stripes of a chain are joined by met1 at alternate ends.
        """
        ox, oy = self.place(device, x, y)
        metal = shapes(device.cell, MET1)
        mid = (device.y0 + device.y1) / 2
        tops = sorted([m for m in metal if m[1] > mid], key=lambda m: m[0])
        bottoms = sorted([m for m in metal if m[3] < mid], key=lambda m: m[0])
        near, far = (bottoms, tops) if toward == "down" else (tops, bottoms)
        index = 0
        for first, last, count in chains:
            for k in range(count - 1):
                ends = near if k % 2 else far
                a, b = ends[index + k], ends[index + k + 1]
                rect(self.cell, MET1, a[0] + ox, a[1] + oy, b[2] + ox, b[3] + oy)
            start_pad = near[index]
            end_pad = (far if count % 2 else near)[index + count - 1]
            # Only a far end may jog sideways on met2, because a near end has neighbours' landings
            # beside it.
            for pad, net in ((start_pad, first), (end_pad, last)):
                px = snap((pad[0] + pad[2]) / 2 + ox)
                py = snap((pad[1] + pad[3]) / 2 + oy)
                square(self.cell, MET1, px, py, 0.32)
                self.stack_m1_m2(px, py)
                jog = 1.0 if pad in far and count == 1 else 0.0
                self.terminals.append(Terminal(net, px, py, px - jog, px + jog))
            index += count
        return ox, oy

    # CAPACITORS
    def mim(self, device, x, y, top, bottom, toward="down"):
        """Place one plate; the top plate is led out on met4 past the met3 plate."""
        ox, oy = self.place(device, x, y)
        plate = max(shapes(device.cell, MET3), key=lambda m: (m[2] - m[0]) * (m[3] - m[1]))
        top_metal = max(shapes(device.cell, MET4), key=lambda m: (m[2] - m[0]) * (m[3] - m[1]))
        px0, py0, px1, py1 = plate[0] + ox, plate[1] + oy, plate[2] + ox, plate[3] + oy
        tx0, tx1 = top_metal[0] + ox, top_metal[2] + ox
        lead_x = snap(tx0 + 1.0)
        # The kit keeps unrelated met3 1.34 um from the MIM, so the lead's landing sits well clear.
        if toward == "down":
            lead_y = py0 - 1.8
            rect(self.cell, MET4, lead_x - 0.4, lead_y - 0.25, lead_x + 0.4, top_metal[1] + oy + 1.0)
        else:
            lead_y = py1 + 1.8
            rect(self.cell, MET4, lead_x - 0.4, top_metal[3] + oy - 1.0, lead_x + 0.4, lead_y + 0.25)
        square(self.cell, VIA3, lead_x, lead_y, 0.2)
        square(self.cell, MET3, lead_x, lead_y, 0.4)
        self.terminals.append(Terminal(top, lead_x, lead_y, lead_x, lead_x, layer=MET3))
        bottom_x = snap(px1 - 1.5)
        bottom_y = py0 + 0.3 if toward == "down" else py1 - 0.3
        self.terminals.append(Terminal(bottom, bottom_x, bottom_y, bottom_x, bottom_x, layer=MET3))
        self.blockages.append((px0 - 1.2, py0 - 1.2, px1 + 1.2, py1 + 1.2, bottom))
        return ox, oy

    def mim_array(self, device, x, y, columns, rows, top, bottom, toward="down", gap=1.5, column_tops=None):
        """Place plates in a grid on one met3 sheet (the bottom plate) and join the tops on met4.

        column_tops names the top net of each column, where the columns do not all share top.
        """
        column_tops = column_tops or [top] * columns
        pitch_x, pitch_y = device.width + gap, device.height + gap
        top_metal = max(shapes(device.cell, MET4), key=lambda m: (m[2] - m[0]) * (m[3] - m[1]))
        origins = []
        for i in range(columns):
            for j in range(rows):
                origins.append((i, j) + self.place(device, x + i * pitch_x, y + j * pitch_y))
        x0, y0 = x, y
        x1, y1 = x + columns * pitch_x - gap, y + rows * pitch_y - gap
        rect(self.cell, MET3, x0, y0, x1, y1)

        # The kit keeps unrelated met3 1.2 um from a bottom plate, so the top's landing sits 2.2 um out.
        bus_y = y1 + 2.2 if toward == "up" else y0 - 2.2
        bridge_xs = {}
        for i, j, ox, oy in origins:
            bx = snap(ox + top_metal[0] + 1.0)
            low, high = oy + top_metal[1], oy + top_metal[3]
            if j < rows - 1:
                rect(self.cell, MET4, bx - 0.5, high - 0.5, bx + 0.5, low + pitch_y + 0.5)
            if (toward == "up" and j == rows - 1) or (toward == "down" and j == 0):
                end = bus_y + 0.4 if toward == "up" else bus_y - 0.4
                rect(self.cell, MET4, bx - 0.5, high - 0.5 if toward == "up" else low + 0.5, bx + 0.5, end)
                bridge_xs.setdefault(column_tops[i], []).append(bx)
        # One bus for each top net. The landing may sit anywhere along it, where the channel has room.
        for net, xs in bridge_xs.items():
            rect(self.cell, MET4, min(xs) - 0.5, bus_y - 0.4, max(xs) + 0.5, bus_y + 0.4)
            self.terminals.append(Terminal(net, min(xs), bus_y, min(xs), max(xs), layer=MET4))
        bottom_x = snap(x1 - 1.0)
        bottom_y = y1 - 0.3 if toward == "up" else y0 + 0.3
        self.terminals.append(Terminal(bottom, bottom_x, bottom_y, bottom_x, bottom_x, layer=MET3))
        self.blockages.append((x0 - 1.2, y0 - 1.2, x1 + 1.2, y1 + 1.2, bottom))
        return x1 - x0, y1 - y0

    def isolated_well(self, ring, x, y, net, tie_x):
        """Place a deep n-well ring whose well box starts at (x, y); its n-well ring is tied to net."""
        self.cell.add(gdstk.Reference(ring.cell, (snap(x), snap(y))))
        self.subcells[ring.name] = ring.cell
        self.fill(HVI, x + ring.x0, y + ring.y0, x + ring.x1, y + ring.y1)
        bar = min(shapes(ring.cell, LI), key=lambda m: m[1])
        tx, ty = snap(x + tie_x), snap(y + (bar[1] + bar[3]) / 2)
        square(self.cell, LI, tx, ty, 0.33)
        square(self.cell, MCON, tx, ty, 0.17)
        square(self.cell, MET1, tx, ty, 0.32)
        self.stack_m1_m2(tx, ty)
        self.terminals.append(Terminal(net, tx, ty, tx - 3.0, tx + 3.0))
        return self.terminals[-1]

    # CHANNEL ROUTING
    def channel(self, y_top, terminals, nets, widths=None):
        """Join each of these terminals to its net's met2 track, stacked downward from y_top.

        nets gives the order of the tracks. Returns the channel's lower edge and the tracks.
        """
        widths = widths or {}
        stray = sorted({t.net for t in terminals} - set(nets))
        if stray:
            raise RuntimeError(f"{self.name}: no track for {', '.join(stray)}")
        members = list(terminals)
        order = list(dict.fromkeys(nets))
        tracks = {}
        y = y_top
        for net in order:
            width = widths.get(net, TRACK_WIDTH)
            y -= TRACK_SPACE / 2 + width / 2
            tracks[net] = (y, width)
            y -= width / 2 + TRACK_SPACE / 2
        y_bottom = y

        used = [(b[0], b[1], b[2], b[3], b[4]) for b in self.blockages]
        spans = {}
        for terminal in sorted(members, key=lambda t: (t.high - t.low, t.x)):
            track_y, width = tracks[terminal.net]
            y0, y1 = sorted((track_y, terminal.y))
            x = self.free_column(terminal, y0 - 0.2, y1 + 0.2, used)
            if terminal.layer == MET3 and abs(x - terminal.x) > 0.01:
                raise RuntimeError(f"{self.name}: no column for {terminal.net} at {terminal.x}")
            if terminal.layer == MET4:
                square(self.cell, VIA3, x, terminal.y, 0.2)
                square(self.cell, MET3, x, terminal.y, 0.4)
            elif terminal.layer != MET3:
                if abs(x - terminal.x) > 0.01:
                    self.strap(min(x, terminal.x), max(x, terminal.x), terminal.y)
                square(self.cell, VIA2, x, terminal.y, 0.2)
                square(self.cell, MET2, x, terminal.y, 0.37)
            rect(self.cell, MET3, x - COLUMN_WIDTH / 2, y0 - 0.2, x + COLUMN_WIDTH / 2, y1 + 0.2)
            square(self.cell, VIA2, x, track_y, 0.2)
            used.append((x - COLUMN_WIDTH / 2, y0 - 0.2, x + COLUMN_WIDTH / 2, y1 + 0.2, terminal.net))
            spans.setdefault(terminal.net, []).append(x)

        for net, xs in spans.items():
            track_y, width = tracks[net]
            rect(self.cell, MET2, min(xs) - 0.5, track_y - width / 2, max(xs) + 0.5, track_y + width / 2)
            tracks[net] = (track_y, width, min(xs) - 0.5, max(xs) + 0.5)
        return y_bottom, tracks

    @staticmethod
    def channel_height(nets, widths):
        return sum(widths.get(net, TRACK_WIDTH) + TRACK_SPACE for net in nets)

    def free_column(self, terminal, y0, y1, used):
        candidates = []
        x = terminal.low
        while x <= terminal.high + 1e-6:
            candidates.append(snap(x))
            x += 0.05
        if not candidates:
            candidates = [terminal.x]
        # A column of the same net is shared exactly, or kept a full space away.
        shared = {snap((u[0] + u[2]) / 2) for u in used
                  if u[4] == terminal.net and abs(u[2] - u[0] - COLUMN_WIDTH) < 0.01}
        candidates.sort(key=lambda c: (c not in shared, abs(c - terminal.x)))
        for c in candidates:
            a0, a1 = c - COLUMN_WIDTH / 2, c + COLUMN_WIDTH / 2
            clear = True
            for u in used:
                if u[1] < y1 + COLUMN_SPACE and u[3] > y0 - COLUMN_SPACE:
                    if u[0] < a1 + COLUMN_SPACE and u[2] > a0 - COLUMN_SPACE:
                        same = u[4] == terminal.net
                        plate = abs(u[2] - u[0] - COLUMN_WIDTH) > 0.01
                        if not same or (not plate and abs((u[0] + u[2]) / 2 - c) > 0.001):
                            clear = False
                            break
            if clear:
                return c
        raise RuntimeError(f"{self.name}: no free column for {terminal.net} near x = {terminal.x:.2f}")

    def label(self, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    def fill(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for cell in self.subcells.values():
            library.add(cell)
        library.add(self.cell)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


# ROWS
class Part:
    """One entry of a row: a device and what its terminals connect to."""

    def __init__(self, device, kind, gap=1.0, **nets):
        self.device = device
        self.kind = kind
        self.gap = gap
        self.nets = nets


def place_row(block, parts, x, edge, toward):
    """Place parts left to right, with the edge that faces the channel at y = edge."""
    placed = []
    for part in parts:
        device = part.device
        y = edge if toward == "down" else edge - device.height
        before = len(block.terminals)
        if part.kind == "mos":
            block.mos(device, x, y, toward=toward, reach=max(part.gap / 2 - 0.3, 0.0), **part.nets)
        elif part.kind == "res":
            block.resistor_bank(device, x, y, part.nets["chains"], toward=toward)
        else:
            block.mim(device, x, y, toward=toward, **part.nets)
        placed.append((part, x, y, block.terminals[before:]))
        x += device.width + part.gap
    return placed, x


def extent(placed):
    x0 = min(p[1] for p in placed)
    x1 = max(p[1] + p[0].device.width for p in placed)
    y0 = min(p[2] for p in placed)
    y1 = max(p[2] + p[0].device.height for p in placed)
    return x0, y0, x1, y1
