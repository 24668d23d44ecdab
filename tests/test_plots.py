import importlib.util
from pathlib import Path

import numpy as np
import pytest

from waves import CASES, uneven_grid

PLOTS_FILE = Path(__file__).resolve().parent.parent / "doc" / "plots.py"


def load_plots():
    spec = importlib.util.spec_from_file_location("datasheet_plots", PLOTS_FILE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()


def write_sweep(path, rows, header="freq_hz,rtissue_ohm,thd_db,iout_mapp"):
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return path


# THD SWEEP
def test_sweep_reads_three_loads_in_frequency_order(tmp_path):
    rows = (CASES / "thd_sweep_small.csv").read_text().splitlines()[1:]
    shuffled = write_sweep(tmp_path / "sweep.csv", rows[::-1])
    sweeps = plots.read_thd_sweep(shuffled)
    assert list(sweeps) == [600.0, 1000.0, 7000.0]
    assert list(sweeps[7000.0][:, 0]) == [1e4, 1e6, 1e7]
    assert list(sweeps[7000.0][:, 2]) == [-60.0, -55.0, -41.0]
    assert list(sweeps[600.0][:, 2]) == [-70.5, -62.0, -47.0]


def test_thd_plot_is_small_png(tmp_path):
    image = plots.plot_thd(CASES / "thd_sweep_small.csv", tmp_path / "thd.png", source="test input")
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < image.stat().st_size < plots.LARGEST_IMAGE


def test_missing_sweep_fails_with_its_name(tmp_path):
    with pytest.raises(plots.PlotError, match="thd_sweep.csv is missing"):
        plots.plot_thd(tmp_path / "thd_sweep.csv", tmp_path / "thd.png")
    assert not (tmp_path / "thd.png").exists()


def test_sweep_without_one_load_fails(tmp_path):
    rows = [row for row in (CASES / "thd_sweep_small.csv").read_text().splitlines()[1:]
            if ",7000," not in row]
    with pytest.raises(plots.PlotError, match="0 rows at 7000 ohm"):
        plots.read_thd_sweep(write_sweep(tmp_path / "sweep.csv", rows))


@pytest.mark.parametrize("row, message", [
    ("1000000,600,minus forty,1.0", "not numeric"),
    ("1000000,600,nan,1.0", "NaN"),
    ("1000000,600", "not numeric"),
    ("0,600,-50,1.0", "frequency"),
])
def test_garbled_sweep_fails(tmp_path, row, message):
    rows = (CASES / "thd_sweep_small.csv").read_text().splitlines()[1:] + [row]
    with pytest.raises(plots.PlotError, match=message):
        plots.read_thd_sweep(write_sweep(tmp_path / "sweep.csv", rows))


def test_sweep_with_wrong_header_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no column thd_db"):
        plots.read_thd_sweep(write_sweep(tmp_path / "sweep.csv", ["1e6,600,-50,1"],
                                         header="freq_hz,rtissue_ohm,thd,iout_mapp"))


# ONE-PERIOD AVERAGE
def test_period_average_removes_the_sine_and_keeps_the_step():
    freq = 10e3
    time = uneven_grid(0, 2e-3, 1e-6)
    level = np.where(time >= 1e-3, 0.004, -0.002)
    signal = level + 0.3 * np.sin(2 * np.pi * freq * time)
    averages = plots.period_average(time, signal, freq, np.array([0.9e-3, 1.95e-3, 1.05e-3]))
    assert averages[0] == pytest.approx(-0.002, abs=2e-5)
    assert averages[1] == pytest.approx(0.004, abs=2e-5)
    assert averages[2] == pytest.approx(0.5 * (0.004 - 0.002), abs=1e-4)


# PRINTED FIGURES
def test_printed_figure_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_band_na = 1.5\nother = 2\nnoise_band_na = 165.9\n")
    assert plots.printed_figure(log, "noise_band_na") == 165.9


@pytest.mark.parametrize("text", ["", "noise_band_na = \n", "noise_band_na = nan\n", "noise_band = 3\n"])
def test_missing_or_empty_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.printed_figure(log, "noise_band_na")
