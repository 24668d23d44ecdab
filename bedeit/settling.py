from dataclasses import dataclass

import numpy as np

from bedeit.errors import MeasurementError
from bedeit.harmonics import checked, dc_level, fundamental

# The current check needs the fundamental alone, so 25 steps a period (4 us at 10 kHz) are enough.
AMPLITUDE_HARMONICS = 1


@dataclass(frozen=True)
class Settling:
    settle_error_mv: float
    final_offset_mv: float
    reset_deviation_mv: float
    current_app: float


def settle(t, out, vref, rst, current, freq, reset_start, release, check, final,
           threshold, expected_app, cycles=10, band=0.05, current_tolerance=0.1, edge=1e-6):
    """DC level of out at check against its level at final, both one-period averages."""
    t, out = checked(t, out, "out")
    vref = np.broadcast_to(np.asarray(vref, dtype=float), t.shape)
    _, vref = checked(t, vref, "vref")
    _, rst = checked(t, rst, "rst")
    _, current = checked(t, current, "current")
    period = 1.0 / freq

    # TIMES
    if not reset_start < release:
        raise MeasurementError(f"reset starts at {reset_start:.6g} s, not before release at {release:.6g} s")
    if not release + edge + period <= check:
        raise MeasurementError(f"check at {check:.6g} s leaves no whole period after release at {release:.6g} s")
    if not check + period <= final:
        raise MeasurementError(f"final time {final:.6g} s is not a period after the check at {check:.6g} s")
    if final > t[-1] or reset_start < t[0]:
        raise MeasurementError(
            f"the waveform covers {t[0]:.6g} s to {t[-1]:.6g} s, the check needs {reset_start:.6g} s to {final:.6g} s"
        )

    # RESET SEEN HIGH, THEN LOW
    during = (t >= reset_start) & (t <= release)
    after = (t >= release + edge) & (t <= final)
    if not np.any(during) or not np.any(after):
        raise MeasurementError("no rst samples inside the reset or the release interval")
    if np.any(rst[during] <= threshold):
        first = t[during][np.argmax(rst[during] <= threshold)]
        raise MeasurementError(f"rst is not high during reset (low at {first:.6g} s)")
    if np.any(rst[after] >= threshold):
        first = t[after][np.argmax(rst[after] >= threshold)]
        raise MeasurementError(f"rst is not low after release (high at {first:.6g} s)")

    # OUTPUT HELD AT VREF DURING RESET
    held = (t >= reset_start) & (t < release)
    deviation = out[held] - vref[held]
    worst = int(np.argmax(np.abs(deviation)))
    if abs(deviation[worst]) > band:
        raise MeasurementError(
            f"out is {1e3 * deviation[worst]:+.1f} mV from vref at {t[held][worst]:.6g} s during reset "
            f"(band {1e3 * band:.0f} mV)"
        )

    # LOAD CURRENT AFTER RELEASE
    amplitude, _ = fundamental(t, current, freq, cycles, end=final,
                               harmonics=AMPLITUDE_HARMONICS, name="current")
    current_app = 2 * amplitude
    if abs(current_app / expected_app - 1) > current_tolerance:
        raise MeasurementError(
            f"load current is {current_app:.4g} App after release, "
            f"not within {100 * current_tolerance:.0f}% of {expected_app:.4g} App"
        )

    # DC LEVELS
    at_check = dc_level(t, out, freq, check, "out")
    at_final = dc_level(t, out, freq, final, "out")
    vref_final = dc_level(t, vref, freq, final, "vref")
    return Settling(
        settle_error_mv=1e3 * abs(at_check - at_final),
        final_offset_mv=1e3 * (at_final - vref_final),
        reset_deviation_mv=1e3 * float(deviation[worst]),
        current_app=current_app,
    )
