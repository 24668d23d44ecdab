import argparse
import csv
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

# the script lives in doc/, outside the package that it reads waveforms with
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bedeit.errors import MeasurementError
from bedeit.harmonics import dc_level
from bedeit.waveform import read_wrdata

CONFIG = "signoff/bedeit.toml"
CURVES_CONFIG = "benches/plots/plots.toml"
IMAGE_SIZE = (8.0, 5.0)  # inches at 100 dpi
DPI = 100
LARGEST_IMAGE = 100_000  # bytes
THD_LOADS = (600.0, 1000.0, 7000.0)
THD_COLUMNS = ("freq_hz", "rtissue_ohm", "thd_db", "iout_mapp")
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
LEAF_BLOCKS = ("input_stage", "output_stage", "servo", "bias", "clamp")


class PlotError(Exception):
    """A plot that cannot be drawn from what its run left."""


# SIMULATION RUNS
def simulate(config, bench, corners, out, jobs=2):
    """Run one bench at the given corners with signoff sim and return each corner's run folder."""
    # Mismatch samples are left out, so every curve is the nominal circuit.
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} ended with exit code {result.returncode}")
    return {corner: ROOT / out / "spec" / bench / corner for corner in corners}


def printed_figure(log, name):
    """A figure that a deck printed as 'name = number' in its run.log."""
    path = Path(log)
    if not path.is_file():
        raise PlotError(f"{path}: no run log")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), flags=re.MULTILINE)
    if not values:
        raise PlotError(f"{path}: the run printed no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {values[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {value}")
    return value


# IMAGE OUTPUT
def new_figure():
    return plt.subplots(figsize=IMAGE_SIZE, dpi=DPI)


def save(figure, path):
    """Write a figure as a small PNG; a plot that stays over the size limit is an error."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)

    # A palette of 128 colours keeps line plots and the layout picture well under the limit.
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    image.save(path, format="PNG", optimize=True)
    size = path.stat().st_size
    if size > LARGEST_IMAGE:
        raise PlotError(f"{path} is {size} bytes, over {LARGEST_IMAGE}")
    print(f"{path}: {image.width} x {image.height}, {size} bytes")
    return path


# OUTPUT IMPEDANCE
def plot_zout(runs, path):
    figure, axes = new_figure()
    for corner, folder in runs.items():
        wave = read_wrdata(folder / "zout.dat")
        axes.loglog(wave.scale, wave["zmag"] / 1e3, color=CORNER_COLOURS.get(corner), label=f"{corner}, servo running")
        held = read_wrdata(folder / "zout_hold.dat")
        axes.loglog(held.scale, held["zmag_hold"] / 1e3, color=CORNER_COLOURS.get(corner), linestyle="--",
                    label=f"{corner}, hold")

    # limit markers
    for freq, floor in ((1e6, 50.0), (10e6, 5.0)):
        axes.plot([freq / 1.6, freq * 1.6], [floor, floor], color="black", linewidth=2.5)
        axes.annotate(f"at least {floor:g} kohm", (freq, floor), textcoords="offset points",
                      xytext=(0, -14), ha="center", fontsize=8)

    axes.set_xlim(1e3, 100e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zout| (kohm)")
    axes.set_title("Output impedance, bench zout_curve, extracted leaves, " + ", ".join(runs))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    return save(figure, path)


# SETTLING AFTER RESET
def period_average(time, signal, freq, points):
    """One-period averages of signal ending at each of points."""
    return np.array([dc_level(time, signal, freq, at) for at in points])


def plot_settle(runs, path, freq=10e3, release=1e-3, check=11e-3, raw_window=(0.8e-3, 1.5e-3), final=46e-3):
    figure, (raw_axes, average_axes) = plt.subplots(2, 1, figsize=IMAGE_SIZE, dpi=DPI)
    period = 1 / freq
    for corner, folder in runs.items():
        wave = read_wrdata(folder / "settle.dat")
        time = wave.scale
        if time[-1] < final:
            raise PlotError(f"{folder / 'settle.dat'} ends at {time[-1]:.6g} s, before {final:.6g} s")
        error = wave["v(out)"] - wave["v(vref)"]
        colour = CORNER_COLOURS.get(corner)

        shown = (time >= raw_window[0]) & (time <= raw_window[1])
        raw_axes.plot(1e3 * time[shown], error[shown], color=colour, linewidth=0.8, label=corner)

        # Windows start after the release, because one that holds part of the reset reads the sine as DC.
        points = np.linspace(release + period, final, 400)
        average_axes.plot(1e3 * points, 1e3 * period_average(time, error, freq, points), color=colour,
                          label=corner)

    for axes in (raw_axes, average_axes):
        axes.axvline(1e3 * release, color="black", linestyle="--", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    average_axes.axvline(1e3 * check, color="grey", linestyle=":", linewidth=1.0)
    raw_axes.set_ylabel("out - vref (V)")
    raw_axes.set_xlabel("time (ms), rst falls at 1 ms", fontsize=9)
    raw_axes.legend(loc="upper left", fontsize=8)
    average_axes.set_ylabel("one-period average (mV)", fontsize=9)
    average_axes.set_xlabel("time (ms), the settling check is at 11 ms", fontsize=9)
    average_axes.legend(loc="lower right", fontsize=8)
    raw_axes.set_title("Settling after reset, 10 kHz at 1 mApp into 600 ohm, bench settle, extracted leaves",
                       fontsize=10)
    figure.tight_layout()
    return save(figure, path)


# NOISE
def plot_noise(runs, path):
    figure, axes = new_figure()
    for corner, folder in runs.items():
        wave = read_wrdata(folder / "noise.dat")
        band = printed_figure(folder / "run.log", "noise_band_na")
        axes.loglog(wave.scale, wave["density"], color=CORNER_COLOURS.get(corner),
                    label=f"{corner}, {band:.0f} nA rms from 10 kHz to 10 MHz")
    axes.axvspan(10e3, 10e6, color="grey", alpha=0.12)
    axes.set_xlim(1e3, 100e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output current noise (pA/sqrt(Hz))")
    axes.set_title("Output current noise into 1 kohm, bench noise (.noise), extracted leaves, "
                   + ", ".join(runs), fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    return save(figure, path)


# THD FROM THE MODEL'S SWEEP
def read_thd_sweep(path):
    """Rows of the model's THD sweep, grouped by tissue resistance and sorted by frequency."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(
            f"{path} is missing. It is written by the Verilog-A model's THD sweep; "
            "leave the THD plot out with 'make datasheet THD=0' until that run exists."
        )
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in THD_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)} (header {reader.fieldnames})")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(row[column]) for column in THD_COLUMNS]
            except (TypeError, ValueError):
                raise PlotError(f"{path}: line {number} is not numeric: {row}") from None
            if not all(math.isfinite(value) for value in values):
                raise PlotError(f"{path}: line {number} holds NaN or infinity")
            if values[0] <= 0:
                raise PlotError(f"{path}: line {number} has a frequency of {values[0]} Hz")
            rows.append(values)
    if not rows:
        raise PlotError(f"{path}: header but no data")

    data = np.array(rows)
    sweeps = {}
    for load in THD_LOADS:
        chosen = data[np.isclose(data[:, 1], load, rtol=1e-6)]
        if len(chosen) < 2:
            raise PlotError(f"{path}: {len(chosen)} rows at {load:g} ohm, a curve needs at least 2")
        chosen = chosen[np.argsort(chosen[:, 0])]
        if np.any(np.diff(chosen[:, 0]) == 0):
            raise PlotError(f"{path}: a frequency repeats at {load:g} ohm")
        sweeps[load] = chosen
    return sweeps


def plot_thd(csv_path, path, source="Verilog-A model, thd_sweep record"):
    sweeps = read_thd_sweep(csv_path)
    figure, axes = new_figure()
    for load, rows in sweeps.items():
        axes.semilogx(rows[:, 0], rows[:, 2], marker="o", markersize=3, label=f"{load:g} ohm")
    highest = max(float(np.max(rows[:, 2])) for rows in sweeps.values())
    axes.set_ylim(top=max(-30.0, highest + 5.0))
    axes.axhline(-40, color="black", linewidth=1.2)
    axes.annotate("-40 dB", (axes.get_xlim()[0], -40), textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("THD of the load current (dB)")
    axes.set_title(f"THD against frequency, 1 mApp (7 kohm: 1.2 Vpp), {source}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="Rtissue")
    figure.tight_layout()
    return save(figure, path)


# LAYOUT
def render_layout(gds, image, width, height):
    """Draw the top cell with the kit's layer colours and return the drawn box in um."""
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        raise PlotError(f"the klayout Python module cannot be imported ({error})") from None

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    properties = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    if not properties.is_file():
        raise PlotError(f"{properties}: no layer properties of the kit")
    view.load_layer_props(str(properties))
    view.max_hier()

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # The drawn box takes the image's aspect, so the extent below maps pixels to um exactly.
    aspect = width / height
    if box.width() / box.height() > aspect:
        grow = (box.width() / aspect - box.height()) / 2
        box = db.DBox(box.left, box.bottom - grow, box.right, box.top + grow)
    else:
        grow = (box.height() * aspect - box.width()) / 2
        box = db.DBox(box.left - grow, box.bottom, box.right + grow, box.top)
    view.save_image_with_options(str(image), width, height, 0, 1, 0, box, False)

    leaves = []
    for instance in top.each_inst():
        leaves.append((instance.cell.name, instance.dbbox()))
    return box, leaves, top.name, top.dbbox()


def plot_layout(gds, path, scratch):
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds} is missing; build it with 'make layout'")
    scratch = Path(scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    picture = scratch / "layout_raw.png"
    box, leaves, name, outline = render_layout(gds, picture, 1400, 860)
    names = [leaf for leaf, _ in leaves]
    absent = [leaf for leaf in LEAF_BLOCKS if leaf not in names]
    if absent:
        raise PlotError(f"{gds}: the top cell places no {', '.join(absent)}")

    figure, axes = new_figure()
    axes.imshow(plt.imread(picture), extent=(box.left, box.right, box.bottom, box.top))
    for leaf, leaf_box in leaves:
        axes.add_patch(plt.Rectangle((leaf_box.left, leaf_box.bottom), leaf_box.width(), leaf_box.height(),
                                     fill=False, edgecolor="black", linewidth=1.2, linestyle="--"))
        axes.text(leaf_box.center().x, leaf_box.center().y, leaf, ha="center", va="center", fontsize=10,
                  bbox=dict(facecolor="white", edgecolor="black", alpha=0.85, boxstyle="round,pad=0.2"))
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"Top cell {name}, {outline.width():.1f} x {outline.height():.1f} um, "
                   f"build/gds/{gds.name} from make layout", fontsize=10)
    figure.tight_layout()
    return save(figure, path)


# STEPS
def step_zout(images, build, jobs):
    corners = ["tt", "ss_hot", "ff_cold"]
    runs = simulate(CURVES_CONFIG, "zout_curve", corners, build / "zout", jobs)
    return plot_zout(runs, images / "zout.png")


def step_settle(images, build, jobs):
    runs = simulate(CONFIG, "settle", ["tt", "ss_cold"], build / "settle", jobs)
    return plot_settle(runs, images / "settle.png")


def step_noise(images, build, jobs):
    runs = simulate(CONFIG, "noise", ["tt"], build / "noise", jobs)
    return plot_noise(runs, images / "noise.png")


def step_layout(images, build, jobs):
    return plot_layout("build/gds/bedeit.gds", images / "layout.png", build / "layout")


def step_thd(images, build, jobs):
    return plot_thd("build/records/thd_sweep.csv", images / "thd.png", source="model fitted at tt, make model-thd")


STEPS = {
    "zout": step_zout,
    "settle": step_settle,
    "layout": step_layout,
    "thd": step_thd,
    "noise": step_noise,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots, each from a run that this script starts.")
    parser.add_argument("plots", nargs="*", help=f"plots to draw, from {', '.join(STEPS)} (default: all)")
    parser.add_argument("--without", action="append", default=[], choices=list(STEPS),
                        help="leave this plot out")
    parser.add_argument("--images", default="doc/img", help="folder for the PNG files")
    parser.add_argument("--build", default="build/datasheet", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim call")
    options = parser.parse_args(arguments)
    unknown = [name for name in options.plots if name not in STEPS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)} (plots: {', '.join(STEPS)})")

    # signoff sim runs from the project's root, and so do the paths given here
    os.chdir(ROOT)
    chosen = [name for name in (options.plots or list(STEPS)) if name not in options.without]
    images = Path(options.images)
    build = Path(options.build)
    failed = []
    for name in chosen:
        print(f"== {name}", flush=True)
        try:
            STEPS[name](images, build, options.jobs)
        except (PlotError, MeasurementError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
