import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bedeit.errors import MeasurementError
from bedeit.harmonics import thd
from bedeit.model_fit import FIGURE, ROOT, columns, driver_deck, input_cm, run_deck
from bedeit.waveform import read_wrdata

CONFIG = ROOT / "signoff" / "bedeit.toml"
CHECKED = ["thd_1mhz", "thd_10mhz", "zout", "settle", "servo_pm", "dc_error", "swing"]
VARIANTS = {"servo_pm": [{"rtissue": 600}, {"rtissue": 7000}]}
FREQUENCIES = [10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6]
LOADS = [(600, 1e-3), (1000, 1e-3), (7000, 1e-3), (7000, 1.2 / 7000)]
DATASHEET_LOADS = [(600, 1e-3), (1000, 1e-3), (7000, 1.2 / 7000)]

# FRAME
# 600 ohm at the nominal input, and 7 kohm at the input for 1.2 Vpp. A window fails when its
# current is under half the nominal one (absent), differs by more than SPREAD from the slot's last
# window (not settled), or its output level is more than LEVEL_MV from vref.
FRAME_LOADS = [(600, 0.125), (7000, 0.125 * 1.2 / 7)]
WINDOW = 100e-6
WINDOWS = 32
LEVEL_MV = 50
SPREAD = 0.01
PRESENT = 0.5


# FITTED MODEL
def fitted(corner, out, purpose, schematic=False):
    """Runs the model bench at one corner and returns its folder, with header, cells, card and OSDI.

    Each purpose has its own folder, because signoff empties a run folder first.
    """
    target = out / f"fit_{purpose}_{corner}"
    command = ["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--out", str(target)]
    result = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
    (out / f"fit_{purpose}_{corner}.log").write_text(result.stdout + result.stderr)
    folder = target / "spec" / "model" / corner
    needed = [folder / name for name in ("header.spice", "cells.spice", "bedeit_fitted.lib", "bedeit.osdi")]
    if result.returncode != 0 or not all(path.exists() for path in needed):
        raise MeasurementError(f"model bench at {corner} failed, see {out / f'fit_{purpose}_{corner}.log'}")
    return folder


def bench_entry(name):
    config = tomllib.loads(CONFIG.read_text())
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return bench
    raise MeasurementError(f"no bench {name} in {CONFIG.name}")


def run_bench(name, fit, folder, on_model, params=None):
    """One driver bench on the transistors or on the model, with its post script when it has one."""
    bench = bench_entry(name)
    model = (fit / "bedeit.osdi", fit / "bedeit_fitted.lib") if on_model else None
    text = driver_deck(Path(bench["deck"]).name, fit / "header.spice", fit / "cells.spice", model)
    if params:
        title, rest = text.split("\n", 1)
        text = title + "\n" + "".join(f".param {key}={value}\n" for key, value in params.items()) + rest
    figures = run_deck(text, folder, name)
    if "post" in bench:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VCCD=vccd(fit))
        result = subprocess.run(shlex.split(bench["post"]), cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(f"{name}: post script failed: {result.stderr.strip()[-300:]}")
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
    return figures


def vccd(fit):
    for line in (fit / "header.spice").read_text().splitlines():
        if line.lower().startswith(".param vccd="):
            return line.split("=", 1)[1].strip()
    raise MeasurementError("the header sets no vccd")


# COMMANDS
def check(arguments):
    rows = []
    for corner in arguments.corners:
        fit = fitted(corner, arguments.out, "check", arguments.schematic)
        for name in arguments.benches:
            for params in VARIANTS.get(name, [{}]):
                label = name + "".join(f"_{key}{value}" for key, value in params.items())
                results = {}
                for side in ("transistors", "model"):
                    folder = arguments.out / f"check_{corner}" / label / side
                    results[side] = run_bench(name, fit, folder, side == "model", params)
                for figure in sorted(set(results["transistors"]) & set(results["model"])):
                    rows.append([corner, label, figure, results["transistors"][figure], results["model"][figure]])
                    print(f"{corner:8s} {label:16s} {figure:24s} {results['transistors'][figure]:12.5g} "
                          f"{results['model'][figure]:12.5g}", flush=True)
    write_csv(arguments.out / f"model_check_{'_'.join(arguments.corners)}.csv",
              ["corner", "bench", "figure", "transistors", "model"], rows)


def sweep(arguments):
    rows = []
    for corner in arguments.corners:
        fit = fitted(corner, arguments.out, "thd", arguments.schematic)
        for rtissue, target in LOADS:
            for freq in FREQUENCIES:
                folder = arguments.out / f"thd_{corner}" / f"r{rtissue}_{target * 1e3:.3g}m_f{freq:g}"
                thd_db, amplitude = thd_point(fit, folder, freq, rtissue, target)
                rows.append([corner, freq, rtissue, target * 1e3, thd_db, amplitude])
                print(f"{corner:8s} {rtissue:6d} ohm {target * 1e3:6.3f} mApp {freq:10.4g} Hz "
                      f"{thd_db:8.2f} dB {amplitude:7.4f} mApp", flush=True)
    write_csv(arguments.out / "thd_sweep_all.csv",
              ["corner", "freq_hz", "rtissue_ohm", "target_mapp", "thd_db", "iout_mapp"], rows)

    # The datasheet's curves: the first corner, 1 mApp into 600 ohm and 1 kohm, 1.2 Vpp into 7 kohm.
    chosen = [[freq, rtissue, thd_db, amplitude] for corner, freq, rtissue, target, thd_db, amplitude in rows
              if corner == arguments.corners[0] and (rtissue, target / 1e3) in DATASHEET_LOADS]
    write_csv(arguments.out / "thd_sweep.csv", ["freq_hz", "rtissue_ohm", "thd_db", "iout_mapp"], chosen)


def thd_point(fit, folder, freq, rtissue, target):
    """THD of the load current on the model, with the input set for the target current by a first run."""
    period = 1 / freq
    settle = max(20 * period, 2e-3 if rtissue > 1000 else 0.5e-3) if freq < 1e5 else 20 * period
    stop = 1e-6 + settle + 5 * period
    step = period / 200
    deck = (ROOT / "model" / "records" / "thd.sp").read_text()
    values = {"OSDI": fit / "bedeit.osdi", "HEADER": fit / "header.spice", "CARD": fit / "bedeit_fitted.lib",
              "DRIVER": ROOT / "model" / "bedeit.spice", "FIXTURE": ROOT / "benches" / "fixture.spice",
              "FREQ": f"{freq:g}", "RTISSUE": f"{rtissue:g}", "TARGET": f"{target:g}",
              "AMPLITUDE": f"{0.125 * target / 1e-3:g}",
              "STEP": f"{step:g}", "STOP": f"{stop:g}", "FROM": f"{stop - 5 * period:g}"}
    text = deck
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    run_deck(text, folder, "thd")
    wave = columns(folder / "thd.dat", 2)
    result = thd(wave[:, 0], wave[:, 1], freq, 5, harmonics=5, end=stop)
    return result.thd_db, 2e3 * result.fundamental


def frequency_table():
    """Frequencies of the sequencer's index, from its package."""
    text = (ROOT / "rtl" / "sequencer_pkg.sv").read_text()
    body = re.search(r"function automatic int unsigned frequency_10khz.*?endcase", text, re.DOTALL)
    unit = re.search(r"FREQUENCY_UNIT_HZ\s*=\s*([0-9_]+)", text)
    if not body or not unit:
        raise MeasurementError("rtl/sequencer_pkg.sv has no frequency table")
    entries = re.findall(r"^\s*(\d+)\s*:\s*return\s+(\d+)\s*;", body.group(0), re.MULTILINE)
    table = {int(index): int(value) * int(unit.group(1).replace("_", "")) for index, value in entries}
    if sorted(table) != list(range(len(table))) or not table:
        raise MeasurementError("the frequency table does not count up from index 0")
    return [table[index] for index in range(len(table))]


def frame(arguments):
    table = frequency_table()
    summary = []
    for corner in arguments.corners:
        fit = fitted(corner, arguments.out, "frame", arguments.schematic)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = list(pool.map(lambda load: frame_run(arguments, table, corner, fit, *load), FRAME_LOADS))
        for run in runs:
            summary.append([corner, run["rtissue"], run["amplitude"], run["release"], run["first_reset"],
                            len(run["rows"]), run["failures"]])
            print(f"{corner:8s} {run['rtissue']:6d} ohm: first release at {run['release']:.6f} s with out "
                  f"{run['first_reset']:.2f} mV from vref, {len(run['rows'])} windows, {run['failures']} failed",
                  flush=True)

        # the two loads against each other, slot by slot
        first, second = runs
        compared = load_difference(first["rows"], first["nominal"], second["rows"], second["nominal"])
        low, high = first["rtissue"], second["rtissue"]
        write_csv(arguments.out / f"frame_{corner}" / "loads.csv",
                  ["slot", "freq_hz", f"iout_{low}_mapp", f"phase_{low}_deg", f"iout_{high}_mapp", f"phase_{high}_deg",
                   "difference_pct", "amplitude_difference_pct", "phase_difference_deg",
                   f"spread_{low}_pct", f"spread_{high}_pct", f"phase_spread_{low}_deg", f"phase_spread_{high}_deg"],
                  compared)
        print(f"{'slot':>4s} {'freq':>9s} {low:>6d} ohm mApp, deg {high:>6d} ohm mApp, deg  difference  "
              f"spread % and deg", flush=True)
        for row in compared:
            print(f"{row[0]:4d} {row[1]:9.4g} {row[2]:10.4f} {row[3]:7.2f} {row[4]:12.5f} {row[5]:7.2f}  "
                  f"{row[6]:6.2f} %  {max(row[9], row[10]):6.3f} {max(row[11], row[12]):6.3f}", flush=True)
    write_csv(arguments.out / "frame_summary.csv",
              ["corner", "rtissue_ohm", "input_amplitude_v", "first_release_s", "first_reset_error_mv", "windows",
               "failed"], summary)


def frame_run(arguments, table, corner, fit, rtissue, amplitude):
    """One frame into one load, with its windows judged and written to windows.csv."""
    folder = arguments.out / f"frame_{corner}" / f"r{rtissue}"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "sequencer.vvp"
    sources = [ROOT / "rtl" / "sequencer_pkg.sv", ROOT / "rtl" / "sequencer.sv",
               ROOT / "model" / "records" / "sequencer_cosim.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "sequencer_cosim", "-o", str(vvp)]
                            + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog: {result.stderr.strip()[-300:]}")
    choice = " : ".join(f"v(index) < {index + 0.5} ? {value:g}" for index, value in enumerate(table[:-1]))
    values = {"OSDI": fit / "bedeit.osdi", "HEADER": fit / "header.spice", "CARD": fit / "bedeit_fitted.lib",
              "DRIVER": ROOT / "model" / "bedeit.spice", "INPUT_CM": f"{input_cm(supply(fit)):.6g}",
              "AMPLITUDE": f"{amplitude:g}", "VVP": vvp, "VCCD": vccd(fit),
              "TABLE": f"({choice} : {table[-1]:g})", "RTISSUE": f"{rtissue:g}",
              "STEP": arguments.step, "STOP": arguments.stop, "START": arguments.start,
              "MAXSTEP": arguments.max_step}
    text = (ROOT / "model" / "records" / "frame.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    run_deck(text, folder, "frame")
    wave = read_wrdata(folder / "frame.dat")
    # vinp and vinn each swing by the amplitude, so the input is 4 amplitude peak to peak
    nominal = 4e3 * amplitude * (card_value(fit, "gp") + card_value(fit, "gn"))
    logic = float(vccd(fit))
    rows, failures = frame_windows(wave, table, nominal, logic)
    write_csv(folder / "windows.csv",
              ["slot", "window", "freq_hz", "start_s", "iout_mapp", "phase_deg", "level_mv", "failed"], rows)
    # out against vref 1 us before the first release, while the clamp still holds it
    release = edges(wave.scale, wave["v(rst)"] / logic, False)[0]
    first_reset = 1e3 * (np.interp(release - 1e-6, wave.scale, wave["v(out)"] - wave["v(vref)"]))
    return {"rtissue": rtissue, "amplitude": amplitude, "release": release, "first_reset": first_reset,
            "rows": rows, "failures": failures, "nominal": nominal}


def card_value(fit, name):
    for line in (fit / "bedeit_fitted.lib").read_text().splitlines():
        if line.startswith(f"+ {name}="):
            return float(line.split("=", 1)[1])
    raise MeasurementError(f"the fitted card has no {name}")


def supply(fit):
    for line in (fit / "header.spice").read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise MeasurementError("the header sets no vdd")


def edges(time, signal, rising):
    high = signal > 0.5
    change = np.nonzero(high[1:] != high[:-1])[0]
    picked = [k for k in change if high[k + 1] == rising]
    return [np.interp(0.5, [signal[k], signal[k + 1]] if rising else [signal[k + 1], signal[k]],
                      [time[k], time[k + 1]] if rising else [time[k + 1], time[k]]) for k in picked]


def frame_windows(wave, table, nominal, logic=1.0):
    """Amplitude, phase and output level in each 100 us window, and the windows that break the frame's checks.

    The windows are the intervals with hold high. The phase is that of the load current against the
    input sine, positive when the current leads.
    """
    time = wave.scale
    hold = wave["v(hold)"] / logic
    starts, ends = edges(time, hold, True), edges(time, hold, False)
    if not starts:
        raise MeasurementError("frame: hold never rose")
    index = sum(np.round(wave[f"v(f{bit})"]) * 2 ** bit for bit in range(4))
    rows, failures = [], 0

    # A frame is one slot for each index, in order. Every window of a missing slot fails.
    if len(starts) < len(table):
        failures += (len(table) - len(starts)) * WINDOWS
    for slot, start in enumerate(starts):
        later = [end for end in ends if end > start]
        end = later[0] if later else None
        if end is None or abs(end - start - WINDOWS * WINDOW) > 1e-6:
            raise MeasurementError(f"frame: slot {slot} does not hold {WINDOWS} whole windows")
        chosen = int(np.interp(start + WINDOW / 2, time, index))
        if chosen >= len(table):
            raise MeasurementError(f"frame: slot {slot} has index {chosen}, outside the table")
        freq = table[chosen]
        misplaced = chosen != slot % len(table)
        amplitudes = []
        for window in range(WINDOWS):
            t1, t2 = start + window * WINDOW, start + (window + 1) * WINDOW
            part = {name: np.interp([t1, t2], time, wave[name]) for name in ("v(qcos)", "v(qsin)", "v(qlevel)")}
            inphase = 2 * np.diff(part["v(qsin)"])[0] / WINDOW
            quadrature = 2 * np.diff(part["v(qcos)"])[0] / WINDOW
            amplitude = 2 * np.hypot(inphase, quadrature)
            phase = np.degrees(np.arctan2(quadrature, inphase))
            level = 1e3 * np.diff(part["v(qlevel)"])[0] / WINDOW
            amplitudes.append(amplitude)
            rows.append([slot, window, freq, t1, amplitude, phase, level, 0])
        # Settled means every window within SPREAD of the slot's last one.
        for row, amplitude in zip(rows[-WINDOWS:], amplitudes):
            bad = (misplaced or abs(row[6]) > LEVEL_MV or abs(amplitude / amplitudes[-1] - 1) > SPREAD
                   or amplitude < PRESENT * nominal)
            row[7] = int(bad)
            failures += int(bad)
    return rows, failures


def slot_phasors(rows, nominal):
    """The windows of each slot as phasors of the load current relative to the nominal current."""
    if not (math.isfinite(nominal) and nominal > 0):
        raise MeasurementError(f"frame: nominal current {nominal!r} is not positive")
    slots = {}
    for row in rows:
        slot, window, freq, amplitude, phase = int(row[0]), int(row[1]), row[2], row[4], row[5]
        if not (math.isfinite(amplitude) and math.isfinite(phase) and amplitude > 0):
            raise MeasurementError(f"frame: window {window} of slot {slot} has no usable current")
        entry = slots.setdefault(slot, {"freq": freq, "windows": {}})
        if freq != entry["freq"] or window in entry["windows"]:
            raise MeasurementError(f"frame: slot {slot} mixes frequencies or repeats window {window}")
        entry["windows"][window] = amplitude / nominal * np.exp(1j * np.radians(phase))
    for slot, entry in slots.items():
        if sorted(entry["windows"]) != list(range(WINDOWS)):
            raise MeasurementError(f"frame: slot {slot} does not hold windows 0 to {WINDOWS - 1}")
    return slots


def load_difference(first_rows, first_nominal, second_rows, second_nominal):
    """Slot by slot, each load's mean current and phase, their vector difference and each load's spread.

    Both currents are taken relative to their own nominal current, because the two loads run at
    different inputs. The difference is |z1 - z2|/|z1| in percent, the spread the range of the
    amplitude over the slot's windows in percent of its mean and the range of the phase about it.
    """
    first, second = slot_phasors(first_rows, first_nominal), slot_phasors(second_rows, second_nominal)
    if sorted(first) != sorted(second):
        raise MeasurementError("frame: the two loads do not hold the same slots")
    rows = []
    for slot in sorted(first):
        if first[slot]["freq"] != second[slot]["freq"]:
            raise MeasurementError(f"frame: slot {slot} runs at two frequencies")
        means, spreads, phase_spreads = [], [], []
        for entry in (first[slot], second[slot]):
            phasors = np.array([entry["windows"][window] for window in range(WINDOWS)])
            mean = phasors.mean()
            means.append(mean)
            spreads.append(100 * np.ptp(abs(phasors)) / abs(mean))
            phase_spreads.append(np.degrees(np.ptp(np.angle(phasors / mean))))
        difference = 100 * abs(means[0] - means[1]) / abs(means[0])
        amplitude_difference = 100 * (abs(means[1]) / abs(means[0]) - 1)
        phase_difference = np.degrees(np.angle(means[1] / means[0]))
        rows.append([slot, first[slot]["freq"],
                     abs(means[0]) * first_nominal, np.degrees(np.angle(means[0])),
                     abs(means[1]) * second_nominal, np.degrees(np.angle(means[1])),
                     difference, amplitude_difference, phase_difference, *spreads, *phase_spreads])
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of bedeit on its fitted Verilog-A model")
    parser.add_argument("command", choices=["check", "thd", "frame"])
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--benches", nargs="+", default=CHECKED)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--start", default="0.49", help="frame: first time written, s")
    parser.add_argument("--stop", default="0.6205", help="frame: end of the run, s")
    parser.add_argument("--step", default="0.2u", help="frame: output grid")
    parser.add_argument("--max-step", default="1u", help="frame: largest time step, under d_cosim's delay")
    parser.add_argument("--schematic", action="store_true", help="fit the model on the schematics of the blocks")
    parser.add_argument("--jobs", type=int, default=1, help="frame: loads run at the same time")
    arguments = parser.parse_args(argv)
    arguments.out = arguments.out.resolve()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        {"check": check, "thd": sweep, "frame": frame}[arguments.command](arguments)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
