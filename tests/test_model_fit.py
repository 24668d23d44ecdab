import math

import numpy as np
import pytest

from bedeit import model_fit, records
from bedeit.errors import MeasurementError


# FIT HELPERS
def test_polynomial_recovers_gain_and_orders():
    x = np.linspace(-0.3, 0.3, 301)
    y = 1e-3 * (x + 0.02 * x**2 - 0.05 * x**3)
    gain, b2, b3 = model_fit.polynomial(x, y)
    assert gain == pytest.approx(1e-3, rel=1e-9)
    assert b2 == pytest.approx(0.02, rel=1e-6)
    assert b3 == pytest.approx(-0.05, rel=1e-6)


def test_admittance_fit_recovers_branch():
    frequency = np.logspace(2, 8, 121)
    omega = 2 * np.pi * frequency
    conductance, capacitance, branch, resistance = 1.5e-6, 0.5e-12, 0.3e-12, 40e3
    admittance = (conductance + 1j * omega * capacitance
                  + 1j * omega * branch / (1 + 1j * omega * resistance * branch))
    rout, cout, cb, rb = model_fit.admittance_fit(frequency, admittance)
    assert rout == pytest.approx(1 / conductance, rel=1e-6)
    assert cout == pytest.approx(capacitance, rel=0.02)
    assert cb == pytest.approx(branch, rel=0.03)
    assert rb == pytest.approx(resistance, rel=0.03)


def test_admittance_fit_refuses_negative_conductance():
    frequency = np.logspace(2, 8, 61)
    admittance = -1e-6 + 1j * 2 * np.pi * frequency * 1e-12
    with pytest.raises(MeasurementError):
        model_fit.admittance_fit(frequency, admittance)


def test_knee_recovers_tanh():
    distance = np.linspace(0, 1.5, 151)
    assert model_fit.knee(distance, np.tanh(distance / 0.2), "half") == pytest.approx(0.2, abs=0.002)


def test_knee_refuses_a_half_that_never_falls():
    distance = np.linspace(0, 1.5, 151)
    with pytest.raises(MeasurementError, match="keeps its current"):
        model_fit.knee(distance, np.ones_like(distance), "half")


def test_saturation_solves_tanh_limit():
    limit = model_fit.saturation(0.8e-6, 1e-6)
    assert limit * math.tanh(1e-6 / limit) == pytest.approx(0.8e-6, rel=1e-6)


def test_saturation_of_a_straight_line_is_large():
    assert model_fit.saturation(1e-6, 1e-6) == pytest.approx(1e-4)


def test_excess_pole_from_lag():
    assert model_fit.excess_pole(math.radians(45), 1e5) == pytest.approx(1e5)


@pytest.mark.parametrize("degrees", [0, 90, 120, -10])
def test_excess_pole_refuses_impossible_lag(degrees):
    with pytest.raises(MeasurementError):
        model_fit.excess_pole(math.radians(degrees), 1e5)


def test_pole_from_phase():
    assert model_fit.pole(1 / (1 + 1j * 0.1), 10e6, "half") == pytest.approx(100e6)


# GAIN CUT
def cut_sweeps(cd=18.7e-12, ca=0.4e-12, cb=4.3e-12, gleak=4e-12, gm=90e-6):
    """Admittance at cd and trim current of a gate node behind an ideal cut, closed and open."""
    frequency = np.logspace(-2, 5, 71)
    s = 2j * np.pi * frequency
    closed = s * (cd + cb)
    gate = s * ca / (s * (ca + cb) + gleak)
    opened = s * cd + s * ca * (1 - gate)
    return frequency, closed, opened, np.full_like(s, gm), gm * gate


def test_gain_cut_recovers_the_gate():
    cut = model_fit.gain_cut(*cut_sweeps())
    assert cut["coupling"] == pytest.approx(0.4 / 4.7, rel=1e-3)
    assert cut["ccut_a"] == pytest.approx(0.4e-12, rel=1e-3)
    assert cut["ccut_b"] == pytest.approx(4.3e-12, rel=1e-3)
    assert cut["gleak"] == pytest.approx(4e-12, rel=1e-3)
    assert cut["c_open"] == pytest.approx(18.7e-12 + 0.4e-12 * 4.3 / 4.7, rel=1e-3)


def test_gain_cut_refuses_a_cut_that_passes_everything():
    frequency, closed, opened, trim_closed, _ = cut_sweeps()
    with pytest.raises(MeasurementError, match="passes"):
        model_fit.gain_cut(frequency, closed, opened, trim_closed, trim_closed)


def test_gain_cut_refuses_swapped_admittances():
    frequency, closed, opened, trim_closed, trim_open = cut_sweeps()
    with pytest.raises(MeasurementError, match="capacitance"):
        model_fit.gain_cut(frequency, opened, closed, trim_closed, trim_open)


def test_gain_cut_refuses_a_value_that_is_not_finite():
    frequency, closed, opened, trim_closed, trim_open = cut_sweeps()
    trim_open[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model_fit.gain_cut(frequency, closed, opened, trim_closed, trim_open)


# DECKS AND CARD
def test_fill_refuses_leftover_placeholders():
    with pytest.raises(MeasurementError, match="@SPAN@"):
        model_fit.fill(".param span=@SPAN@ preset=@PRESET@", {"PRESET": 1.9})


def test_input_cm_follows_the_fixture():
    assert model_fit.input_cm(3.3) == pytest.approx(0.9)


def test_card_holds_every_parameter():
    params = {name: 1.0 for name in model_fit.CARD}
    text = model_fit.card(params, "tt")
    assert text.count("\n+ ") == len(model_fit.CARD)
    assert ".model bedeit_fitted bedeit_model" in text


def test_card_refuses_a_missing_parameter():
    with pytest.raises(KeyError):
        model_fit.card({}, "tt")


# FRAME
class Wave:
    def __init__(self, columns, scale):
        self.columns = columns
        self.scale = scale

    def __getitem__(self, name):
        return self.columns[name]


def frame_wave(amplitude_mapp=1.0, level_mv=-2.0, windows=32, drop=None, index=0, phase_deg=0.0, logic=1.8):
    """Integrals of a settled 10 kHz current over one slot of windows, on a 0.2 us grid.

    The current leads the input sine by phase_deg, so its products with the sine and the cosine
    grow at amplitude/4 times cos and sin of the phase.
    """
    time = np.arange(0, 0.5e-3 + windows * records.WINDOW, 0.2e-6)
    start = 0.2e-3
    inside = (time >= start) & (time < start + windows * records.WINDOW)
    rate = np.where(inside, amplitude_mapp / 4, 0.0)
    if drop is not None:
        late = time >= start + drop * records.WINDOW
        rate = np.where(inside & late, rate * 0.9, rate)
    integral = np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time))))
    phase = math.radians(phase_deg)
    columns = {"v(qcos)": integral * math.sin(phase), "v(qsin)": integral * math.cos(phase),
               "v(qlevel)": 1e-3 * level_mv * time, "v(hold)": logic * inside.astype(float)}
    for bit in range(4):
        columns[f"v(f{bit})"] = np.full_like(time, (index >> bit) & 1, dtype=float)
    return Wave(columns, time)


def test_frame_windows_pass_a_settled_slot():
    rows, failures = records.frame_windows(frame_wave(), [10e3], 1.0, 1.8)
    assert failures == 0
    assert len(rows) == records.WINDOWS
    assert rows[0][4] == pytest.approx(1.0, rel=0.01)
    assert rows[0][5] == pytest.approx(0.0, abs=1e-9)
    assert rows[0][6] == pytest.approx(-2.0, rel=0.01)


@pytest.mark.parametrize("phase", [-30.0, 5.0, 120.0])
def test_frame_windows_read_the_phase(phase):
    rows, failures = records.frame_windows(frame_wave(phase_deg=phase), [10e3], 1.0, 1.8)
    assert failures == 0
    assert [row[5] for row in rows] == pytest.approx([phase] * records.WINDOWS, abs=1e-6)
    assert rows[0][4] == pytest.approx(1.0, rel=0.01)


def test_frame_windows_need_the_logic_level():
    with pytest.raises(MeasurementError, match="hold never rose"):
        records.frame_windows(frame_wave(logic=0.4), [10e3], 1.0, 1.8)


def test_frame_windows_flag_an_unsettled_slot():
    _, failures = records.frame_windows(frame_wave(drop=16), [10e3], 1.0, 1.8)
    assert failures == 16


def test_frame_windows_flag_an_absent_current():
    _, failures = records.frame_windows(frame_wave(amplitude_mapp=0.1), [10e3], 1.0, 1.8)
    assert failures == records.WINDOWS


def test_frame_windows_flag_a_level_off_vref():
    _, failures = records.frame_windows(frame_wave(level_mv=80), [10e3], 1.0, 1.8)
    assert failures == records.WINDOWS


def test_frame_windows_refuse_a_short_slot():
    with pytest.raises(MeasurementError, match="whole windows"):
        records.frame_windows(frame_wave(windows=31), [10e3], 1.0, 1.8)


def test_frame_windows_count_a_missing_slot():
    _, failures = records.frame_windows(frame_wave(), [10e3, 20e3], 1.0, 1.8)
    assert failures == records.WINDOWS


def test_frame_windows_flag_a_slot_out_of_order():
    _, failures = records.frame_windows(frame_wave(index=1), [10e3, 20e3], 1.0, 1.8)
    assert failures == records.WINDOWS + records.WINDOWS


# FRAME, ONE LOAD AGAINST THE OTHER
def slot_rows(freq, amplitude_mapp, phase_deg, slot=0, windows=None):
    windows = range(records.WINDOWS) if windows is None else windows
    return [[slot, window, freq, 0.0, amplitude_mapp, phase_deg, -2.0, 0] for window in windows]


def test_load_difference_of_a_known_pair():
    first = slot_rows(10e3, 1.0, 0.0) + slot_rows(20e3, 1.0, 0.0, slot=1)
    # the second load at a tenth of the input, 1% low and 1 degree late in slot 0
    second = slot_rows(10e3, 0.099, -1.0) + slot_rows(20e3, 0.1, 0.0, slot=1)
    rows = records.load_difference(first, 1.0, second, 0.1)
    assert [row[0] for row in rows] == [0, 1]
    expected = 100 * abs(1 - 0.99 * np.exp(-1j * math.radians(1.0)))
    assert rows[0][6] == pytest.approx(expected, rel=1e-9)
    assert rows[0][7] == pytest.approx(-1.0, rel=1e-9)
    assert rows[0][8] == pytest.approx(-1.0, rel=1e-9)
    assert rows[0][4] == pytest.approx(0.099, rel=1e-9)
    assert rows[1][6] == pytest.approx(0.0, abs=1e-9)
    assert rows[0][9:] == pytest.approx([0.0, 0.0, 0.0, 0.0], abs=1e-9)


def test_load_difference_reads_the_spread():
    first = slot_rows(10e3, 1.0, 0.0)
    first[5][4], first[6][5] = 1.02, 0.5
    rows = records.load_difference(first, 1.0, slot_rows(10e3, 1.0, 0.0), 1.0)
    mean = abs((30 + 1.02 + np.exp(1j * math.radians(0.5))) / 32)
    assert rows[0][9] == pytest.approx(100 * 0.02 / mean, rel=1e-3)
    assert rows[0][11] == pytest.approx(0.5, rel=1e-2)


@pytest.mark.parametrize("second", [
    slot_rows(10e3, 1.0, 0.0, slot=1),
    slot_rows(20e3, 1.0, 0.0),
    slot_rows(10e3, 1.0, 0.0, windows=range(31)),
    slot_rows(10e3, 1.0, 0.0, windows=[0] * 32),
    slot_rows(10e3, float("nan"), 0.0),
    slot_rows(10e3, 0.0, 0.0),
])
def test_load_difference_refuses_garbled_windows(second):
    with pytest.raises(MeasurementError):
        records.load_difference(slot_rows(10e3, 1.0, 0.0), 1.0, second, 1.0)


def test_load_difference_refuses_a_nominal_of_nothing():
    with pytest.raises(MeasurementError, match="nominal"):
        records.load_difference(slot_rows(10e3, 1.0, 0.0), 1.0, slot_rows(10e3, 1.0, 0.0), 0.0)
