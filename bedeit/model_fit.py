import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bedeit.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "model" / "fit"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
TRIM_SPAN = 0.1  # V on Cd either side of its preset for the trim slope
CD_PROBE = 0.3  # V of out - vref for the integrator's large-signal current
CUT_AT = 1e3  # Hz, where the gain cut is read, far above the open trim gate's leak


# RUNS
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: the model bench runs under signoff")
    return value


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice ended with code {result.returncode}, see {folder / name}.log")
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if errors:
        raise MeasurementError(f"{name}: {errors[0].strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{name}: unreadable figure in {line.strip()!r}")
    return figures


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasurementError(f"deck keeps the placeholders {', '.join(sorted(set(left)))}")
    return text


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{deck}: no figure {', '.join(missing)}")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{deck}: a figure is not finite")
    return values


def columns(path, count):
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: expected {count} finite columns")
    return data


def input_cm(vdd):
    text = (ROOT / "benches" / "fixture.spice").read_text()
    match = re.search(r"^\.param\s+input_cm\s*=\s*\{vdd\s*-\s*([0-9.]+)\}", text, re.MULTILINE)
    if not match:
        raise MeasurementError("benches/fixture.spice sets no input_cm = {vdd - X}")
    return vdd - float(match.group(1))


# FITS
def fit_clamp(folder, common):
    figures = run_deck(fill((FIT / "clamp.sp").read_text(), common), folder, "clamp")
    (ron_kohm,) = need(figures, ["ron_kohm"], "clamp")
    return {"ron": ron_kohm * 1e3}


def fit_servo(folder, common):
    figures = run_deck(fill((FIT / "servo.sp").read_text(), common), folder, "servo")
    preset, rpreset_kohm, i0, high, low, cd_low, cd_high = need(
        figures, ["preset_v", "rpreset_kohm", "ota_i0_na", "ota_high_na", "ota_low_na", "cd_low_v", "cd_high_v"],
        "servo")
    ota = columns(folder / "ota_ac.dat", 3)
    cd = columns(folder / "cd_ac.dat", 3)

    # integrator current per volt of out, read well below the divider's pole
    slope = ota[0, 1]
    if slope == 0:
        raise MeasurementError("servo: the integrator gives no current for a step of out")
    gs = abs(slope)

    # leak from the real part at the lowest frequency, Cd from the susceptance at 100 Hz
    admittance = -(cd[:, 1] + 1j * cd[:, 2])
    frequency = cd[:, 0]
    leak = admittance[0].real
    at = np.argmin(abs(frequency - 100))
    cint = admittance[at].imag / (2 * np.pi * frequency[at])
    if not (leak > 0 and cint > 0):
        raise MeasurementError("servo: the Cd node shows no positive conductance and capacitance")

    # The zero-current point of the integrator, referred to out, is its offset.
    vos = -(i0 * 1e-9) / slope

    # largest integrator current, from the current at CD_PROBE on the weaker side
    probe = min(abs(high), abs(low)) * 1e-9
    linear = gs * CD_PROBE
    ios = saturation(probe, linear)

    # phase lag of the integrator's transconductance at 100 kHz, well above the servo's crossover
    at = np.argmin(abs(ota[:, 0] - 1e5))
    lag_ota = -np.angle((ota[at, 1] + 1j * ota[at, 2]) / ota[0, 1])

    # gain cut, from Cd and the open copy's trim current with the cut closed and open
    sweeps = [columns(folder / name, 3) for name in ("cd_open_ac.dat", "trim_closed_ac.dat", "trim_open_ac.dat")]
    if not all(len(sweep) == len(cd) and np.allclose(sweep[:, 0], frequency) for sweep in sweeps):
        raise MeasurementError("servo: the gain cut sweeps do not share the frequencies of cd_ac.dat")
    cut = gain_cut(frequency, admittance, -(sweeps[0][:, 1] + 1j * sweeps[0][:, 2]),
                   sweeps[1][:, 1] + 1j * sweeps[1][:, 2], sweeps[2][:, 1] + 1j * sweeps[2][:, 2])
    if not cut["ccut_b"] < cint:
        raise MeasurementError("servo: the trim gate holds more capacitance than Cd")

    return {
        "preset": preset, "gs": gs, "lag_ota": lag_ota, "lag_frequency": ota[at, 0], "vos": vos, "ios": ios, "cint": cint, "rint": 1 / leak,
        "rpreset": rpreset_kohm * 1e3, "vcd_low": cd_low - preset, "vcd_high": cd_high - preset, **cut,
    }


def gain_cut(frequency, closed, opened, trim_closed, trim_open, at=CUT_AT):
    """Coupling ratio, gate capacitances and gate leak of the gain cut.

    closed and opened are the admittances at cd with the cut closed and open, trim_closed and
    trim_open the trim current for the same drive of cd. With the cut open the gate sees Ca to cd
    and Cb to ground, and leaks to ground through gleak, so the trim current falls to
    a = Ca/(Ca + Cb) of its closed value above the leak's corner and to nothing at DC.
    """
    values = np.concatenate([closed, opened, trim_closed, trim_open])
    if not np.all(np.isfinite(values)) or np.any(trim_closed == 0):
        raise MeasurementError("servo: the gain cut sweeps hold a value that is not finite or no trim current")
    ratio = trim_open / trim_closed
    k = int(np.argmin(abs(frequency - at)))
    omega = 2 * np.pi * frequency[k]
    coupling = abs(ratio[k])
    if not 0 < coupling < 1 or abs(np.angle(ratio[k])) > np.radians(5):
        raise MeasurementError(f"servo: the open cut passes {coupling:.3g} at {np.degrees(np.angle(ratio[k])):.3g} deg "
                               f"of the trim current at {frequency[k]:.3g} Hz")
    c_closed, c_open = closed[k].imag / omega, opened[k].imag / omega
    if not 0 < c_open < c_closed:
        raise MeasurementError("servo: opening the cut does not take capacitance off cd")
    cb = (c_closed - c_open) / (1 - coupling)
    ca = coupling * cb / (1 - coupling)

    # The leak's time constant comes from the lead of the ratio nearest 45 degrees, below the reading.
    lead = np.angle(ratio[: k + 1])
    j = int(np.argmin(abs(lead - np.pi / 4)))
    if not 0 < lead[j] < np.pi / 2:
        raise MeasurementError("servo: the open cut's trim current shows no leak corner")
    tau = 1 / (2 * np.pi * frequency[j] * math.tan(lead[j]))
    return {"coupling": coupling, "ccut_a": ca, "ccut_b": cb, "gleak": (ca + cb) / tau, "c_open": c_open}


def saturation(measured, linear):
    """Limit L with L tanh(linear/L) = measured, or 100 times the linear current when it barely bends."""
    if measured >= 0.99 * linear:
        return 100 * linear
    low, high = measured, 100 * linear
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * math.tanh(linear / middle) < measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_path(folder, common, preset, vdd, span):
    values = dict(common, PRESET=f"{preset:.6g}", SPAN=f"{span:.6g}")
    figures = run_deck(fill((FIT / "path.sp").read_text(), values), folder, "path")
    iout0, ipo0, idd_on, iccd, idd_reset = need(
        figures, ["iout0_ua", "ipo0_ua", "idd_on_ua", "iccd_ua", "idd_reset_ua"], "path")

    # halves at DC, over 1.2 times the input for 1 mApp
    transfer = columns(folder / "transfer.dat", 4)
    vd, iout, ipo = transfer[:, 0], transfer[:, 1], transfer[:, 3]
    ineg = ipo - iout
    p0, n0 = np.interp(0, vd, ipo), np.interp(0, vd, ineg)
    small = abs(vd) <= 0.02
    slope = np.polyfit(vd[small], iout[small], 1)[0]
    amplitude = 0.5e-3 / slope
    if not 0 < 1.2 * amplitude <= span:
        raise MeasurementError(f"path: the input for 1 mApp ({amplitude:.3g} V) is outside the sweep")
    inside = abs(vd) <= 1.2 * amplitude
    gp, b2p, b3p = polynomial(vd[inside], ipo[inside] - p0)
    gn, b2n, b3n = polynomial(vd[inside], -(ineg[inside] - n0))

    # pole of each half, from the phase at 10 MHz
    path = columns(folder / "path_ac.dat", 6)
    frequency = path[:, 0]
    total = path[:, 1] + 1j * path[:, 2]
    pmos = path[:, 4] + 1j * path[:, 5]
    nmos = total - pmos
    at = np.argmin(abs(frequency - 10e6))
    fpp = pole(pmos[at] / pmos[0], frequency[at], "PMOS half")
    fpn = pole(nmos[at] / nmos[0], frequency[at], "NMOS half")

    # output admittance at vref: conductance, capacitance, and a series RC for the cascode sources
    output = columns(folder / "out_ac.dat", 3)
    rout, cout, cbranch, rbranch = admittance_fit(output[:, 0], -(output[:, 1] + 1j * output[:, 2]))

    # output range: each half's current against the output level, at zero input
    swept = columns(folder / "range.dat", 4)
    out, push, pmos_dc = swept[:, 0], swept[:, 1], swept[:, 3]
    nmos_dc = pmos_dc - push
    vkp = knee(vdd - out, pmos_dc / p0, "PMOS half")
    vkn = knee(out, nmos_dc / n0, "NMOS half")

    # what the knees leave of the output conductance, up to third order, within 0.8 V of vref
    level = out - vdd / 2
    modelled = np.tanh((vdd - out) / vkp) * p0 - np.tanh(out / vkn) * n0 - level / rout
    inside = abs(level) <= 0.8
    r3, r2, _, _ = np.polyfit(level[inside], -(push - modelled)[inside], 3)

    # trim source around the preset
    trim = columns(folder / "trim.dat", 2)
    vcd, itrim = trim[:, 0], trim[:, 1]
    near = abs(vcd - preset) <= TRIM_SPAN
    # phase lag of the trim path at the frequency of the integrator's
    response = columns(folder / "trim_ac.dat", 3)
    at = np.argmin(abs(response[:, 0] - 1e5))
    lag_trim = -np.angle((response[at, 1] + 1j * response[at, 2]) / response[0, 1])

    # The trim source is a PMOS on Cd feeding the NMOS diode, so the output current rises with Cd.
    gtrim = np.polyfit(vcd[near] - preset, itrim[near], 1)[0]
    if not gtrim > 0:
        raise MeasurementError("path: the output current does not rise with Cd")
    ends = itrim - np.interp(preset, vcd, itrim)
    itrim_max = min(abs(ends.min()), abs(ends.max()))

    return {
        "gp": gp, "b2p": b2p, "b3p": b3p, "fpp": fpp, "gn": gn, "b2n": b2n, "b3n": b3n, "fpn": fpn,
        "ip0": p0, "iimb": iout0 * 1e-6, "amplitude": amplitude,
        "vlevel": vdd / 2, "rout": rout, "r2": r2, "r3": r3, "cout": cout, "cb": cbranch, "rb": rbranch, "vkp": vkp, "vkn": vkn,
        "gtrim": gtrim, "itrim": itrim_max, "lag_trim": lag_trim,
        "idd_on": idd_on * 1e-6, "idd_reset": idd_reset * 1e-6, "iccd": iccd * 1e-6,
    }


def excess_pole(lag, frequency):
    """One pole that gives the servo path's phase lag, beyond its integrator, at frequency."""
    if not 0 < lag < np.pi / 2:
        raise MeasurementError(f"servo path lags {np.degrees(lag):.3g} deg at {frequency:.3g} Hz")
    return frequency / math.tan(lag)


def admittance_fit(frequency, admittance):
    """G0, C and a series R-C branch: Y = G0 + jwC + jwCb/(1 + jw Rb Cb), from 100 kHz to 30 MHz."""
    conductance = admittance[0].real
    if not conductance > 0:
        raise MeasurementError("path: the output shows no positive conductance")
    band = (frequency >= 1e5) & (frequency <= 3e7)
    omega = 2 * np.pi * frequency[band]
    rest = admittance[band] - conductance
    best = None
    for tau in np.logspace(-10, -6, 401):
        basis = np.column_stack([1j * omega, 1j * omega / (1 + 1j * omega * tau)])
        matrix = np.vstack([basis.real, basis.imag])
        target = np.concatenate([rest.real, rest.imag])
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        error = np.sum(np.abs(basis @ solution - rest) ** 2 / np.abs(admittance[band]) ** 2)
        if solution.min() > 0 and (best is None or error < best[0]):
            best = (error, tau, solution)
    if best is None:
        raise MeasurementError("path: no positive capacitances fit the output admittance")
    _, tau, (capacitance, branch) = best
    return 1 / conductance, capacitance, branch, tau / branch


def polynomial(x, y):
    """Gain and relative second and third order of y = g (x + b2 x^2 + b3 x^3)."""
    c3, c2, c1, _ = np.polyfit(x, y, 3)
    if c1 == 0:
        raise MeasurementError("path: a half carries no signal")
    return c1, c2 / c1, c3 / c1


def pole(ratio, frequency, name):
    phase = -np.angle(ratio)
    if not 0 < phase < np.pi / 2:
        raise MeasurementError(f"path: {name} has {np.degrees(-phase):.3g} deg at {frequency:.3g} Hz")
    return frequency / math.tan(phase)


def knee(distance, fraction, name):
    """Knee voltage vk for which tanh(d/vk) follows a half's current over the first volt from its rail."""
    near = (distance > 0) & (distance <= 1.0)
    if np.count_nonzero(near) < 10:
        raise MeasurementError(f"path: too few points of the {name} near its rail")
    if not fraction[near].min() < 0.9:
        raise MeasurementError(f"path: the {name} keeps its current up to its rail")
    trials = np.linspace(0.01, 1.0, 991)
    errors = [np.sum((np.tanh(distance[near] / trial) - fraction[near]) ** 2) for trial in trials]
    best = trials[int(np.argmin(errors))]
    if best in (trials[0], trials[-1]):
        raise MeasurementError(f"path: the {name} knee lies at the end of the search")
    return float(best)


def branch_current(time, level, capacitance, resistance, freq):
    """Current of the series R-C branch driven by the periodic output level, harmonic by harmonic."""
    omega = 2 * np.pi * freq
    current = np.zeros_like(time)
    for order in range(1, 6):
        phasor = 2 * np.mean(level * np.exp(-1j * order * omega * time))
        admittance = 1j * order * omega * capacitance / (1 + 1j * order * omega * resistance * capacitance)
        current += np.real(phasor * admittance * np.exp(1j * order * omega * time))
    return current


def fit_charge(folder, common, preset, vdd, params, freq, rload):
    """Charge-like distortion of each half from its harmonics into a load, over what the static terms give."""
    amplitude = params["amplitude"]
    values = dict(common, PRESET=f"{preset:.6g}", AMPLITUDE=f"{amplitude:.6g}", FREQ=f"{freq:.6g}",
                  RLOAD=f"{rload:.6g}")
    run_deck(fill((FIT / "tran.sp").read_text(), values), folder, "tran")
    data = columns(folder / "harmonics.dat", 6)
    time, sense, pmos, out = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    # two whole periods at the end, on the uniform grid of linearize
    period = 1 / freq
    last = time >= time[-1] - 2 * period - 1e-3 * period
    time, sense, pmos, out = time[last][:-1], sense[last][:-1], pmos[last][:-1], out[last][:-1]
    level = out - vdd / 2
    node = (level / params["rout"] + params["r2"] * level ** 2 + params["r3"] * level ** 3
            + params["cout"] * np.gradient(out, time) + branch_current(time, level, params["cb"], params["rb"], freq))
    push = sense + node
    nmos = push - pmos

    # Phasors are referred to the input sine, whose own phasor is -j.
    omega = 2 * np.pi * freq
    result = {}
    for half, current in (("p", pmos), ("n", nmos)):
        gain, corner = params[f"g{half}"], params[f"fp{half}"]
        for order, share in ((2, 0.5), (3, 0.25)):
            phasor = 2 * np.mean(current * np.exp(-1j * order * omega * time)) / (-1j) ** order
            lowpass = 1 / (1 + 1j * order * freq / corner)
            relative = phasor / (gain * share * amplitude ** order * lowpass)
            result[f"q{order}{half}"] = relative.imag / (order * omega)
    return result


# MODEL CARD
CARD = ["gp", "b2p", "b3p", "q2p", "q3p", "fpp", "gn", "b2n", "b3n", "q2n", "q3n", "fpn", "ip0", "iimb",
        "vkp", "vkn", "vlevel", "rout", "r2", "r3", "cout", "cb", "rb", "gs", "ios", "vos", "cint", "rint", "gtrim", "itrim",
        "vcd_low", "vcd_high", "fx", "ccut_a", "ccut_b", "gleak", "ron", "rpreset", "idd_on", "idd_reset", "iccd"]


def card(params, corner):
    lines = [f"* bedeit_model fitted by bedeit.model_fit at corner {corner}",
             ".model bedeit_fitted bedeit_model"]
    lines += [f"+ {name}={params[name]:.6g}" for name in CARD]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    target = folder / "bedeit.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "bedeit.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise MeasurementError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


# COMPARISON
def driver_deck(bench, header, netlist, model=None, wave=None):
    """A driver bench on the transistors, or on the model when model gives its OSDI file and card."""
    text = (ROOT / "benches" / bench).read_text()
    top = "\n".join([".include ../cells/bedeit.spice", ".include fixture.spice"])
    if top not in text:
        raise MeasurementError(f"benches/{bench} no longer includes the top cell and the fixture")
    if model is None:
        driver = [f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'bedeit.spice'}"]
    else:
        osdi, card_path = model
        driver = [".control", f"pre_osdi {osdi}", ".endc", f".include {header}", f".include {card_path}",
                  f".include {ROOT / 'model' / 'bedeit.spice'}"]
    driver.append(f".include {ROOT / 'benches' / 'fixture.spice'}")
    text = text.replace(top, "\n".join(driver))
    if wave is None:
        return text
    head, tail = text.rsplit("\n.endc", 1)
    return head + f"\nwrdata {wave}\n.endc" + tail


def compare(folder, header, netlist, model):
    from bedeit.harmonics import thd

    figures = {}
    for name, chosen in (("transistors", None), ("model", model)):
        where = folder / name
        printed = run_deck(driver_deck("drive.sp", header, netlist, chosen, wave="compare.dat i(vsense)"),
                           where, "drive")
        (amplitude,) = need(printed, ["iout_mapp"], f"drive on the {name}")
        wave = columns(where / "compare.dat", 2)
        figures[name] = (amplitude, thd(wave[:, 0], wave[:, 1], 1e6, 5, harmonics=5, end=12e-6).thd_db)
    return figures


# BENCH
def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the Verilog-A model of bedeit and compare it with the transistors")
    parser.add_argument("--folder", help="run folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        folder = Path(arguments.folder or environment("SIGNOFF_DIR")).resolve()
        common = {"HEADER": header, "NETLIST": netlist, "INPUT_CM": f"{input_cm(vdd):.6g}"}

        params = fit_clamp(folder / "clamp", common)
        params.update(fit_servo(folder / "servo", common))
        preset = params["preset"]
        params.update(fit_path(folder / "path", common, preset, vdd, span=0.45))
        params.update(fit_charge(folder / "charge", common, preset, vdd, params, freq=10e6, rload=600))
        params["fx"] = excess_pole(params["lag_ota"] + params["lag_trim"], params["lag_frequency"])

        card_path = folder / "bedeit_fitted.lib"
        card_path.write_text(card(params, corner))
        osdi = compile_model(folder)
        result = compare(folder, header, netlist, (osdi, card_path))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    transistors, model = result["transistors"], result["model"]
    loop = params["gs"] * params["gtrim"] / params["cint"]
    cut_loop = params["gs"] * params["gtrim"] * params["coupling"] / params["c_open"]
    figures = {
        "gm_ms": 1e3 * (params["gp"] + params["gn"]),
        "gm_pmos_half_ms": 1e3 * params["gp"],
        "gm_nmos_half_ms": 1e3 * params["gn"],
        "pole_pmos_half_mhz": params["fpp"] / 1e6,
        "pole_nmos_half_mhz": params["fpn"] / 1e6,
        "rout_kohm": params["rout"] / 1e3,
        "cout_pf": params["cout"] * 1e12,
        "cout_branch_pf": params["cb"] * 1e12,
        "rout_branch_kohm": params["rb"] / 1e3,
        "imbalance_ua": params["iimb"] * 1e6,
        "integrator_gm_ns": params["gs"] * 1e9,
        "servo_pole_khz": params["fx"] / 1e3,
        "offset_mv": params["vos"] * 1e3,
        "cd_pf": params["cint"] * 1e12,
        "coupling_ratio": params["coupling"],
        "gate_coupling_pf": params["ccut_a"] * 1e12,
        "gate_pf": params["ccut_b"] * 1e12,
        "gate_leak_s": (params["ccut_a"] + params["ccut_b"]) / params["gleak"],
        "leak_ms": params["rint"] * params["cint"] * 1e3,
        "trim_gm_us": params["gtrim"] * 1e6,
        "trim_range_ua": params["itrim"] * 1e6,
        "clamp_kohm": params["ron"] / 1e3,
        "fc_600_hz": loop * 600 / (2 * np.pi),
        "fc_7k_hz": loop * 7000 / (2 * np.pi),
        "fc_7k_cut_hz": cut_loop * 7000 / (2 * np.pi),
        "iout_transistors_mapp": transistors[0],
        "iout_model_mapp": model[0],
        "thd_1mhz_transistors_db": transistors[1],
        "thd_1mhz_model_db": model[1],
        "iout_error_pct": 100 * abs(model[0] - transistors[0]) / transistors[0],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
