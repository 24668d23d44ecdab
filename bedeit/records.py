import argparse
import csv
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from bedeit.errors import MeasurementError
from bedeit.harmonics import thd
from bedeit.model_fit import FIGURE, ROOT, columns, driver_deck, run_deck

CONFIG = ROOT / "signoff" / "bedeit.toml"
CHECKED = ["thd_1mhz", "thd_10mhz", "zout", "settle", "servo_pm", "dc_error", "swing"]
FREQUENCIES = [10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6]
LOADS = [(600, 1e-3), (1000, 1e-3), (7000, 1e-3), (7000, 1.2 / 7000)]


# FITTED MODEL
def fitted(corner, out):
    """Runs the model bench at one corner and returns its folder, with header, cells, card and OSDI."""
    target = out / f"fit_{corner}"
    result = subprocess.run(["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--out", str(target)],
                            cwd=ROOT, capture_output=True, text=True)
    (out / f"fit_{corner}.log").write_text(result.stdout + result.stderr)
    folder = target / "spec" / "model" / corner
    needed = [folder / name for name in ("header.spice", "cells.spice", "bedeit_fitted.lib", "bedeit.osdi")]
    if result.returncode != 0 or not all(path.exists() for path in needed):
        raise MeasurementError(f"model bench at {corner} failed, see {out / f'fit_{corner}.log'}")
    return folder


def bench_entry(name):
    config = tomllib.loads(CONFIG.read_text())
    for bench in config.get("bench", []):
        if bench["name"] == name:
            return bench
    raise MeasurementError(f"no bench {name} in {CONFIG.name}")


def run_bench(name, fit, folder, on_model):
    """One driver bench on the transistors or on the model, with its post script when it has one."""
    bench = bench_entry(name)
    model = (fit / "bedeit.osdi", fit / "bedeit_fitted.lib") if on_model else None
    text = driver_deck(Path(bench["deck"]).name, fit / "header.spice", fit / "cells.spice", model)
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
        fit = fitted(corner, arguments.out)
        for name in arguments.benches:
            results = {}
            for side in ("transistors", "model"):
                folder = arguments.out / f"check_{corner}" / name / side
                results[side] = run_bench(name, fit, folder, side == "model")
            for figure in sorted(set(results["transistors"]) & set(results["model"])):
                rows.append([corner, name, figure, results["transistors"][figure], results["model"][figure]])
                print(f"{corner:8s} {name:10s} {figure:24s} {results['transistors'][figure]:12.5g} "
                      f"{results['model'][figure]:12.5g}", flush=True)
    write_csv(arguments.out / "model_check.csv", ["corner", "bench", "figure", "transistors", "model"], rows)


def sweep(arguments):
    rows = []
    for corner in arguments.corners:
        fit = fitted(corner, arguments.out)
        for rtissue, target in LOADS:
            for freq in FREQUENCIES:
                folder = arguments.out / f"thd_{corner}" / f"r{rtissue}_{target * 1e3:.3g}m_f{freq:g}"
                thd_db, amplitude = thd_point(fit, folder, freq, rtissue, target)
                rows.append([corner, freq, rtissue, target * 1e3, thd_db, amplitude])
                print(f"{corner:8s} {rtissue:6d} ohm {target * 1e3:6.3f} mApp {freq:10.4g} Hz "
                      f"{thd_db:8.2f} dB {amplitude:7.4f} mApp", flush=True)
    write_csv(arguments.out / "thd_sweep.csv",
              ["corner", "freq_hz", "rtissue_ohm", "target_mapp", "thd_db", "iout_mapp"], rows)


def thd_point(fit, folder, freq, rtissue, target):
    """THD of the load current on the model, with the input set for the target current by a first run."""
    period = 1 / freq
    settle = max(20 * period, 2e-3 if rtissue > 1000 else 0.5e-3) if freq < 1e5 else 20 * period
    stop = 1e-6 + settle + 5 * period
    step = period / 100
    deck = (ROOT / "model" / "records" / "thd.sp").read_text()
    values = {"OSDI": fit / "bedeit.osdi", "HEADER": fit / "header.spice", "CARD": fit / "bedeit_fitted.lib",
              "DRIVER": ROOT / "model" / "bedeit.spice", "FIXTURE": ROOT / "benches" / "fixture.spice",
              "FREQ": f"{freq:g}", "RTISSUE": f"{rtissue:g}", "TARGET": f"{target:g}",
              "STEP": f"{step:g}", "STOP": f"{stop:g}", "FROM": f"{stop - 5 * period:g}"}
    text = deck
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    run_deck(text, folder, "thd")
    wave = columns(folder / "thd.dat", 2)
    result = thd(wave[:, 0], wave[:, 1], freq, 5, harmonics=5, end=stop)
    return result.thd_db, 2e3 * result.fundamental


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of bedeit on its fitted Verilog-A model")
    parser.add_argument("command", choices=["check", "thd"])
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--benches", nargs="+", default=CHECKED)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    arguments = parser.parse_args(argv)
    arguments.out = arguments.out.resolve()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        {"check": check, "thd": sweep}[arguments.command](arguments)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
