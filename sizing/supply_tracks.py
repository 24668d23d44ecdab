#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import top as top_module  # noqa: E402
from layout.build import BLOCKS  # noqa: E402
from layout.common import COLUMN_WIDTH, MET3, VIA2, Block, DeviceLibrary  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "bedeit.limits.toml"
WORK = ROOT / "build" / "supply_tracks"
CELLS = ["bias", "input_stage", "output_stage", "servo", "clamp"]
SUPPLIES = ("vdd", "vss")
CORNERS = ("tt", "ff_cold")
RUNS_AT_ONCE = 2
RESCAP_NAMES = {"nom": "typical"}      # the kit's rescap files call nominal typical

# KIT VALUES
# Sheet and via resistances of the nominal extraction style in the sky130A Magic technology file,
# DC limits from the sky130_fd_sc_hd technology LEF (Iavg_max at Tj = 90 C).
SHEET = {"met2": 0.125, "met3": 0.047}            # ohm per square
VIA_RESISTANCE = {"via2": 3.41}                   # ohm per cut
DENSITY_LIMIT = {"met2": 2.8, "met3": 6.8}        # mA per um of width
VIA_LIMIT = {"via2": 0.48}                        # mA per cut
DROP_LIMIT = 1.0                                  # mV from the feed point to the farthest tap
COLUMN_LAYER = "met3"
TRACK_LAYER = "met2"


# SCHEMATIC
def read_subcircuits():
    """Every subcircuit of the cells, as port lists and instance lines."""
    subcircuits = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"{path.name}: continuation without a line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": [w.lower() for w in words[2:]], "instances": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                current["instances"].append({"name": keyword, "nodes": nodes[:-1], "model": nodes[-1],
                                             "params": params})
            elif current is not None:
                raise ValueError(f"{path.name}: cannot read '{line}'")
    return subcircuits


def flatten(subcircuits, cell):
    """Kit devices of one cell, with nets named as in the cell (inner nets keep their own names)."""
    devices = []

    def walk(name, mapping, prefix, outer):
        for instance in subcircuits[name]["instances"]:
            nets = [mapping.get(node, node) for node in instance["nodes"]]
            path = prefix + [instance["name"]]
            model = instance["model"]
            if model in subcircuits:
                inner = dict(zip(subcircuits[model]["ports"], nets))
                own = {node for i in subcircuits[model]["instances"] for node in i["nodes"]} - set(inner)
                if own & outer:
                    raise ValueError(f"{cell}: inner nets {sorted(own & outer)} of {'.'.join(path)} "
                                     "have the names of outer nets")
                walk(model, inner, path, outer | own)
            elif model.startswith("sky130_fd_pr__"):
                devices.append({"path": path, "model": model, "nets": nets,
                                "params": {k: float(v) for k, v in instance["params"].items()}})
            else:
                raise ValueError(f"{cell}: unknown model {model} of {'.'.join(path)}")

    ports = subcircuits[cell]["ports"]
    nets = {node for instance in subcircuits[cell]["instances"] for node in instance["nodes"]}
    walk(cell, dict(zip(ports, ports)), [], nets | set(ports))
    return devices


def probe(block_instance, device):
    path = ".".join(["xdut", block_instance] + device["path"])
    model = device["model"]
    if "fet" in model:
        return f"@m.{path}.m{model}[id]"
    if "res" in model:
        return f"@r.{path}.rhead[i]"
    return None


# OPERATING POINT
def load_corners():
    with LIMITS.open("rb") as stream:
        limits = tomllib.load(stream)
    return {entry["name"]: entry for entry in limits["corner"]}


def kit_header(corner):
    """The kit as signoff's run decks include it."""
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = f"res_{RESCAP_NAMES.get(res, res)}__cap_{RESCAP_NAMES.get(cap, cap)}"
    lines = [f"* supply track currents at {corner['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{res}.spice",
             f".include {KIT}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {KIT}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice",
              f".include {KIT}/rescap/{rescap}__lin.spice",
              ".option seed=1",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}",
              f".param vccd={corner['params']['vccd']:g}"]
    return lines


def block_instances(subcircuits):
    return {instance["model"]: instance["name"] for instance in subcircuits["bedeit"]["instances"]}


def operating_point_deck(corner, subcircuits):
    lines = kit_header(corner)
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS + ["bedeit"]]
    lines += [".param rst_start=0 release=1u",
              f".include {ROOT / 'benches' / 'fixture.spice'}",
              "",
              "* QUIET INPUT",
              "Vcm cm 0 {input_cm}",
              "Rinp cm vinp 50",
              "Rinn cm vinn 50",
              "",
              "* TISSUE LOAD",
              "Vsense out load 0",
              "Rtissue load block 1k",
              "Cblock block 0 10u",
              "",
              ".control",
              "op",
              "if abs(i(vsense)) > 1e-6",
              "  echo \"operating point failed: the blocking capacitor carries DC\"",
              "  quit 1",
              "end"]
    instances = block_instances(subcircuits)
    for cell in CELLS:
        for device in flatten(subcircuits, cell):
            name = probe(instances[cell], device)
            if name:
                lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner_name, corner, subcircuits):
    folder = WORK / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(operating_point_deck(corner, subcircuits))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed in {folder} (see run.log there)")
    values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE))

    rows = []
    instances = block_instances(subcircuits)
    for cell in CELLS:
        for device in flatten(subcircuits, cell):
            name = probe(instances[cell], device)
            if name is None:
                current = 0.0
            elif name.lower() not in values:
                raise RuntimeError(f"{folder}: no value for {name} in run.log")
            else:
                current = abs(float(values[name.lower()]))
            rows.append({"cell": cell, "device": ".".join(device["path"]), "model": device["model"],
                         "nets": " ".join(device["nets"]), "current": f"{current:.6e}"})
    path = WORK / f"currents_{corner_name}.csv"
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def read_currents(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run without --reuse to simulate it")
    currents = defaultdict(dict)
    with path.open() as stream:
        for row in csv.DictReader(stream):
            currents[row["cell"]][row["device"]] = float(row["current"])
    if set(currents) != set(CELLS):
        raise ValueError(f"{path}: cells {sorted(currents)} instead of {CELLS}")
    return currents


# LAYOUT RECORD
# The router keeps no note of which device a terminal belongs to or of the column it was given, so
# the block methods are wrapped while the leaves are built.
@contextmanager
def recording(record):
    originals = {name: getattr(Block, name) for name in
                 ("mos", "resistor_bank", "mim", "mim_array", "isolated_well", "free_column", "channel")}

    def wrap(name, kind):
        def method(self, device, *args, **kwargs):
            before = len(self.terminals)
            result = originals[name](self, device, *args, **kwargs)
            arguments = dict(zip(PARAMETERS[name], args), **kwargs)
            record["parts"][id(self)].append({"kind": kind, "device": device.name, "arguments": arguments,
                                               "terminals": self.terminals[before:]})
            return result
        return method

    def free_column(self, terminal, y0, y1, used):
        x = originals["free_column"](self, terminal, y0, y1, used)
        record["columns"][id(self)][id(terminal)] = x
        return x

    def channel(self, y_top, terminals, nets, widths=None):
        result = originals["channel"](self, y_top, terminals, nets, widths)
        record["tracks"][id(self)] = result[1]
        return result

    Block.mos = wrap("mos", "mos")
    Block.resistor_bank = wrap("resistor_bank", "res")
    Block.mim = wrap("mim", "cap")
    Block.mim_array = wrap("mim_array", "cap")
    Block.isolated_well = wrap("isolated_well", "well")
    Block.free_column = free_column
    Block.channel = channel
    try:
        yield
    finally:
        for name, method in originals.items():
            setattr(Block, name, method)


PARAMETERS = {
    "mos": ("x", "y", "gate", "source", "drain", "bulk"),
    "resistor_bank": ("x", "y", "chains"),
    "mim": ("x", "y", "top", "bottom"),
    "mim_array": ("x", "y", "columns", "rows", "top", "bottom"),
    "isolated_well": ("x", "y", "net", "tie_x"),
}


def build_layout():
    record = {"parts": defaultdict(list), "columns": defaultdict(dict), "tracks": {}}
    library = DeviceLibrary(WORK / "devices")
    with recording(record):
        names = {cell: BLOCKS[cell].request(library) for cell in BLOCKS}
        library.generate()
        blocks = {cell: BLOCKS[cell].build(library, names[cell]) for cell in BLOCKS}
        library.generate()
        for cell, block in blocks.items():
            if hasattr(BLOCKS[cell], "finish"):
                BLOCKS[cell].finish(library, block)
    top = top_module.build(blocks)

    # A leaf may build a trial block of its own name first (the clamp does), so the records are
    # kept by block and only those of the block that was drawn are used.
    for key in ("parts", "columns", "tracks"):
        record[key] = {cell: record[key].get(id(block), {} if key != "parts" else [])
                       for cell, block in blocks.items()}
    # A leaf that routes its channel itself (the clamp) leaves no record of its tracks, so they
    # are read from its port labels as the top cell reads them.
    for cell, block in blocks.items():
        if not record["tracks"][cell]:
            record["tracks"][cell] = top_module.Placed(block, 0.0, 0.0).tracks
    parameters = {name: (generator, dict(params)) for (generator, params), name in library.requests.items()}
    return blocks, top, record, parameters


# TAP CURRENTS
def mos_key(model, gate, source, drain):
    return model, gate, frozenset((source, drain))


def unit_currents(cell, parts, parameters, devices, currents, notes):
    """Current and schematic name of every drawn part on a supply, shared by width within its group."""
    schematic = defaultdict(list)
    for device in devices:
        if "fet" in device["model"]:
            drain, gate, source, _ = device["nets"]
            schematic[mos_key(device["model"], gate, source, drain)].append(device)

    drawn = defaultdict(list)
    orphans = []
    result = {}
    for index, part in enumerate(parts):
        if part["kind"] != "mos":
            continue
        nets = part["arguments"]
        generator, params = parameters[part["device"]]
        if nets["source"] == nets["drain"] or not {nets["source"], nets["drain"]} & set(SUPPLIES):
            result[index] = (0.0, "")
            continue
        key = mos_key(generator, nets["gate"], nets["source"], nets["drain"])
        width = float(params["w"]) * float(params.get("nf", 1))
        if key in schematic:
            drawn[key].append((index, width))
        else:
            orphans.append((index, key, nets, generator, params, width))

    # A drawn part whose nets the schematic no longer has is matched by gate, supply and length
    # among the devices that nothing else claims.
    claimed = {id(d) for key in drawn for d in schematic[key]}
    for index, key, nets, generator, params, width in orphans:
        supply = nets["source"] if nets["source"] in SUPPLIES else nets["drain"]
        fallback = [d for d in devices if id(d) not in claimed and d["model"] == generator
                    and d["nets"][1] == nets["gate"] and supply in (d["nets"][0], d["nets"][2])
                    and abs(d["params"]["l"] - float(params["l"])) < 1e-6]
        if not fallback:
            raise ValueError(f"{cell}: no schematic device for the drawn {part_name(generator)} "
                             f"(gate {nets['gate']}, source {nets['source']}, drain {nets['drain']})")
        key = ("fallback",) + key
        schematic[key] = fallback
        drawn[key].append((index, width))
        notes.append(f"{cell}: the drawn {part_name(generator)} on gate {nets['gate']} from {nets['source']} to "
                     f"{nets['drain']} is not in the schematic, and takes the current of "
                     f"{names(fallback)} (same gate, supply and length)")

    for key, members in drawn.items():
        total = sum(currents[cell][".".join(d["path"])] for d in schematic[key])
        width_drawn = sum(width for _, width in members)
        width_schematic = sum(d["params"]["w"] for d in schematic[key])
        if abs(width_drawn / width_schematic - 1) > 0.01:
            notes.append(f"{cell}: {names(schematic[key])} drawn {width_drawn:g} um wide against "
                         f"{width_schematic:g} um in the schematic")
        for index, width in members:
            result[index] = (total * width / width_drawn, names(schematic[key]))
    return result


def part_name(generator):
    return generator.split("__")[1]


def names(devices):
    return ", ".join(".".join(d["path"]) for d in devices)


def chain_current(cell, first, last, devices, currents):
    """Schematic resistor chain from first to last through nodes of that chain only."""
    resistors = [d for d in devices if "res" in d["model"]]
    uses = defaultdict(int)
    for device in devices:
        terminals = device["nets"][:2] if "res" in device["model"] else device["nets"]
        for net in terminals:
            uses[net] += 1
    for start in resistors:
        if first not in start["nets"][:2]:
            continue
        node = start["nets"][1] if start["nets"][0] == first else start["nets"][0]
        previous = start
        while node != last and uses[node] == 2:
            following = [r for r in resistors if r is not previous and node in r["nets"][:2]]
            if len(following) != 1:
                break
            previous = following[0]
            node = previous["nets"][1] if previous["nets"][0] == node else previous["nets"][0]
        if node == last:
            return currents[cell][".".join(start["path"])], ".".join(start["path"])
    raise ValueError(f"{cell}: no schematic resistor chain from {first} to {last}")


def taps(cell, record, parameters, devices, currents, notes):
    """Every terminal on a supply net, as (net, column x, terminal y, current, schematic device)."""
    parts = record["parts"][cell]
    units = unit_currents(cell, parts, parameters, devices, currents, notes)
    columns = record["columns"][cell]
    found = []
    for index, part in enumerate(parts):
        terminals = part["terminals"]
        if part["kind"] == "mos":
            # gate, source, drain and bulk, in the order Block.mos adds them
            current, name = units[index]
            amounts = [(0.0, ""), (current, name), (current, name), (0.0, "")][:len(terminals)]
        elif part["kind"] == "res":
            amounts = []
            for first, last, _ in part["arguments"]["chains"]:
                if first == last or not {first, last} & set(SUPPLIES):
                    amounts += [(0.0, ""), (0.0, "")]
                else:
                    amounts += [chain_current(cell, first, last, devices, currents)] * 2
        else:
            amounts = [(0.0, "")] * len(terminals)
        for terminal, (amount, name) in zip(terminals, amounts):
            if terminal.net in SUPPLIES:
                if id(terminal) not in columns:
                    raise ValueError(f"{cell}: {terminal.net} terminal at {terminal.x}, {terminal.y} has no column")
                found.append((terminal.net, columns[id(terminal)], terminal.y, amount, name))
    return found


# DROPS
def line(feeds, points, sheet, width):
    """Drops along a straight wire held at each feed position while points draw their currents.

    Returns the drop at each point, in the order given, and the largest current in any segment.
    """
    positions = sorted({round(f, 4) for f in feeds} | {round(p, 4) for p, _ in points})
    index = {p: i for i, p in enumerate(positions)}
    count = len(positions)
    load = np.zeros(count)
    for place, current in points:
        load[index[round(place, 4)]] += current
    laplacian = np.zeros((count, count))
    for i in range(count - 1):
        conductance = width / (sheet * max(positions[i + 1] - positions[i], 1e-6))
        laplacian[i, i] += conductance
        laplacian[i + 1, i + 1] += conductance
        laplacian[i, i + 1] -= conductance
        laplacian[i + 1, i] -= conductance
    fixed = {index[round(f, 4)] for f in feeds}
    free = [i for i in range(count) if i not in fixed]
    drop = np.zeros(count)
    if free:
        drop[free] = np.linalg.solve(laplacian[np.ix_(free, free)], load[free])
    largest = 0.0
    for i in range(count - 1):
        conductance = width / (sheet * max(positions[i + 1] - positions[i], 1e-6))
        largest = max(largest, conductance * abs(drop[i + 1] - drop[i]))
    return [float(drop[index[round(p, 4)]]) for p, _ in points], largest


def wire(feeds, points, sheet, width):
    drops, largest = line(feeds, points, sheet, width)
    length = max((min(abs(p - f) for f in feeds) for p, _ in points), default=0.0)
    return max(drops, default=0.0), largest, length, drops


def leaf_rows(cell, net, block_taps, track, feed):
    y, width, x0, x1 = track
    by_column = defaultdict(list)
    for tap in block_taps:
        by_column[tap[1]].append(tap)
    points = [(x, sum(t[3] for t in members)) for x, members in by_column.items()]
    drop, largest, length, track_drops = wire([feed], points, SHEET[TRACK_LAYER], width)
    rows = [{"cell": cell, "net": net, "wire": "channel track", "layer": TRACK_LAYER, "width": width,
             "length": length, "current": largest, "drop": drop}]

    worst, tap_drops = None, []
    for (x, members), at_track in zip(by_column.items(), track_drops):
        column_points = [(t[2], t[3]) for t in members]
        column_drop, column_current, column_length, drops = wire([y], column_points, SHEET[COLUMN_LAYER],
                                                                 COLUMN_WIDTH)
        tap_drops += [(tap, at_track, at_track + d) for tap, d in zip(members, drops)]
        candidate = {"cell": cell, "net": net, "layer": COLUMN_LAYER, "width": COLUMN_WIDTH,
                     "length": column_length, "current": column_current, "drop": column_drop,
                     "cuts": 1, "via_current": column_current,
                     "via_drop": (column_current + max(t[3] for t in members)) * VIA_RESISTANCE["via2"]}
        if worst is None or (candidate["drop"], candidate["current"]) > (worst["drop"], worst["current"]):
            worst = candidate
    worst["wire"] = f"worst of {len(by_column)} columns"
    rows.append(worst)
    return rows, tap_drops


# TOP CELL
def placements(top):
    return {reference.cell.name: (reference.origin[0], reference.origin[1], bool(reference.x_reflection))
            for reference in top.cell.references}


def straps(top):
    found = {}
    for polygon in top.cell.polygons:
        if (polygon.layer, polygon.datatype) != MET3:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for label in top.cell.labels:
            if label.text in SUPPLIES and x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
                previous = found.get(label.text, (x0, y0, x1, y1, []))[4]
                found[label.text] = (x0, y0, x1, y1, previous + [label.origin[1]])
    if set(found) != set(SUPPLIES):
        raise ValueError(f"top cell: straps found for {sorted(found)} only")
    return found


def vias_under(top, x0, y0, x1, y1):
    count = 0
    for polygon in top.cell.polygons:
        if (polygon.layer, polygon.datatype) == VIA2:
            (a0, b0), (a1, b1) = polygon.bounding_box()
            if a0 >= x0 - 1e-6 and a1 <= x1 + 1e-6 and b0 >= y0 - 1e-6 and b1 <= y1 + 1e-6:
                count += 1
    return count


# ANALYSIS
def analyse(corner_name, record, parameters, top, subcircuits, notes):
    currents = read_currents(WORK / f"currents_{corner_name}.csv")
    placed = placements(top)
    strap = straps(top)
    rows, tap_drops = [], []
    strap_taps = defaultdict(list)
    for cell in BLOCKS:
        devices = flatten(subcircuits, cell)
        found = taps(cell, record, parameters, devices, currents, notes)
        ox, oy, mirrored = placed[cell]
        for net in SUPPLIES:
            y, width, x0, x1 = record["tracks"][cell][net]
            ends = {x0: ox - x0 if mirrored else ox + x0, x1: ox - x1 if mirrored else ox + x1}
            sx0, sy0, sx1, sy1, _ = strap[net]
            centre = (sx0 + sx1) / 2
            feed = min(ends, key=lambda end: abs(ends[end] - centre))
            net_taps = [t for t in found if t[0] == net]
            leaf, drops = leaf_rows(cell, net, net_taps, record["tracks"][cell][net], feed)
            rows += leaf
            tap_drops += [(cell,) + item for item in drops]

            total = sum(t[3] for t in net_taps)
            stub_length = abs(ends[feed] - centre)
            top_y = oy + y
            cuts = vias_under(top, sx0, top_y - width / 2, sx1, top_y + width / 2)
            if cuts == 0:
                raise ValueError(f"top cell: no via2 between the {net} strap and the {cell} stub")
            rows.append({"cell": "bedeit", "net": net, "wire": f"stub to {cell}", "layer": TRACK_LAYER,
                         "width": width, "length": stub_length, "current": total,
                         "drop": total * SHEET[TRACK_LAYER] * stub_length / width,
                         "cuts": cuts, "via_current": total / cuts,
                         "via_drop": total * VIA_RESISTANCE["via2"] / cuts})
            strap_taps[net].append((top_y, total))

    options = []
    for net in SUPPLIES:
        sx0, sy0, sx1, sy1, label_ys = strap[net]
        # A strap is fed at every end that carries its port label.
        feeds = sorted({sy0 if abs(y - sy0) < abs(y - sy1) else sy1 for y in label_ys})
        drop, largest, length, _ = wire(feeds, strap_taps[net], SHEET[COLUMN_LAYER], sx1 - sx0)
        wire_name = "strap from its ports at both ends" if len(feeds) == 2 else "strap from its port"
        rows.append({"cell": "bedeit", "net": net, "wire": wire_name, "layer": COLUMN_LAYER,
                     "width": sx1 - sx0, "length": length, "current": largest, "drop": drop})
        both = wire([sy0, sy1], strap_taps[net], SHEET[COLUMN_LAYER], sx1 - sx0)[0]
        one_end = wire([sy0], strap_taps[net], SHEET[COLUMN_LAYER], sx1 - sx0)[0]
        options.append((net, sx1 - sx0, one_end, both))
    return rows, tap_drops, options


# REPORT
def needed(row, drop):
    return math.ceil(row["width"] * drop / DROP_LIMIT * 10) / 10


def print_report(results, supply_currents):
    corners = list(results)
    worst = corners[-1]
    print("Supply wires of the drawn driver. Currents from schematic operating points with rst low and a quiet "
          "input, " + ", ".join(f"{c} ({supply_currents[c] * 1e3:.3f} mA into the vdd taps)" for c in corners) + ".")
    print(f"Sheet resistance met2 {SHEET['met2']}, met3 {SHEET['met3']} ohm/sq, via2 {VIA_RESISTANCE['via2']} ohm. "
          f"DC limits met2 {DENSITY_LIMIT['met2']}, met3 {DENSITY_LIMIT['met3']} mA/um, via2 {VIA_LIMIT['via2']} mA "
          "per cut, at Tj = 90 C.")
    print()
    head = ["cell", "net", "wire", "layer", "width um", "length um"]
    head += [f"current mA {c}" for c in corners] + [f"drop mV {c}" for c in corners]
    head += [f"density mA/um {worst}", "of limit", f"width for {DROP_LIMIT:g} mV"]
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    failing = []
    for index, row in enumerate(results[worst]):
        density = row["current"] * 1e3 / row["width"]
        drop = max(results[c][index]["drop"] for c in corners) * 1e3
        over = drop >= DROP_LIMIT or density > DENSITY_LIMIT[row["layer"]]
        if over:
            failing.append(row)
        cells = [row["cell"], row["net"], row["wire"], row["layer"], f"{row['width']:.2f}", f"{row['length']:.1f}"]
        cells += [f"{results[c][index]['current'] * 1e3:.3f}" for c in corners]
        cells += [f"{results[c][index]['drop'] * 1e3:.3f}" for c in corners]
        cells += [f"{density:.3f}", f"{density / DENSITY_LIMIT[row['layer']] * 100:.1f}%",
                  f"{needed(row, drop):.1f}" if over else ""]
        print("| " + " | ".join(cells) + " |")

    print()
    print(f"Via2 in series at {worst}: one cut at each end of a column, an array where a stub meets its strap.")
    print("| cell | net | wire | cuts | mA per cut | of limit | drop mV |")
    print("|---|---|---|---|---|---|---|")
    for row in results[worst]:
        if "cuts" in row:
            print(f"| {row['cell']} | {row['net']} | {row['wire']} | {row['cuts']} | {row['via_current'] * 1e3:.3f} | "
                  f"{row['via_current'] * 1e3 / VIA_LIMIT['via2'] * 100:.0f}% | {row['via_drop'] * 1e3:.3f} |")
    return failing


def print_units(tap_drops, corner_name):
    """Drop at the taps of every device drawn as several units, track and column together."""
    groups = defaultdict(list)
    for cell, tap, at_track, at_terminal in tap_drops:
        if tap[3] > 0:
            groups[(cell, tap[0], tap[4])].append((at_terminal, tap[3]))
    print()
    print(f"Devices drawn as several units, drop at their taps at {corner_name} (mV)")
    print("| cell | net | devices | taps | mean | lowest | highest |")
    print("|---|---|---|---|---|---|---|")
    for (cell, net, name), members in sorted(groups.items()):
        if len(members) < 2:
            continue
        drops = [d * 1e3 for d, _ in members]
        mean = sum(d * c for d, c in members) / sum(c for _, c in members) * 1e3
        print(f"| {cell} | {net} | {name} | {len(members)} | {mean:.3f} | {min(drops):.3f} | {max(drops):.3f} |")


def print_options(options, corner_name):
    print()
    print(f"Straps at {corner_name}, fed from the bottom edge alone or from both ends as drawn (mV)")
    print(f"| net | width um | bottom edge | both ends | width for {DROP_LIMIT:g} mV, bottom edge | "
          f"width for {DROP_LIMIT:g} mV, both ends |")
    print("|---|---|---|---|---|---|")
    for net, width, drop, both in options:
        one = math.ceil(width * drop * 1e3 / DROP_LIMIT * 10) / 10
        two = math.ceil(width * both * 1e3 / DROP_LIMIT * 10) / 10
        print(f"| {net} | {width:.1f} | {drop * 1e3:.3f} | {both * 1e3:.3f} | {one:.1f} | {two:.1f} |")


def main():
    parser = argparse.ArgumentParser(description="Current density and IR drop of the supply wires of the drawn driver.")
    parser.add_argument("--reuse", action="store_true", help="read the current tables of an earlier run")
    parser.add_argument("--taps", action="store_true", help="list the current and drop of every tap")
    args = parser.parse_args()
    try:
        subcircuits = read_subcircuits()
        corners = load_corners()
        if not args.reuse:
            with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
                runs = [pool.submit(simulate, c, {**corners[c], "name": c}, subcircuits) for c in CORNERS]
                for run in runs:
                    run.result()
        _, top, record, parameters = build_layout()
        notes, results, tap_drops, options, supply_currents = [], {}, {}, {}, {}
        for corner_name in CORNERS:
            results[corner_name], tap_drops[corner_name], options[corner_name] = analyse(
                corner_name, record, parameters, top, subcircuits, notes)
            supply_currents[corner_name] = sum(t[1][3] for t in tap_drops[corner_name] if t[1][0] == "vdd")
        worst = CORNERS[-1]
        failing = print_report(results, supply_currents)
        print_units(tap_drops[worst], worst)
        print_options(options[worst], worst)
        if args.taps:
            print()
            print(f"Taps at {worst}: cell, net, column x, terminal y, current uA, drop mV at the track "
                  "and at the terminal, device")
            for cell, tap, at_track, at_terminal in tap_drops[worst]:
                print(f"  {cell:13s} {tap[0]} {tap[1]:8.2f} {tap[2]:8.2f} {tap[3] * 1e6:9.2f} "
                      f"{at_track * 1e3:7.3f} {at_terminal * 1e3:7.3f}  {tap[4]}")
    except (RuntimeError, OSError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"supply_tracks: {error}")
    print()
    for note in dict.fromkeys(notes):
        print(f"note: {note}")
    if failing:
        print(f"{len(failing)} wires reach {DROP_LIMIT:g} mV or pass the density limit")


if __name__ == "__main__":
    main()
