import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from bedeit.errors import MeasurementError

DESIGN = "sequencer"
PLATFORM = "sky130hd"
VARIANT = "base"
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
"""

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
COUNT = re.compile(r"^max (slew|capacitance|fanout) violation count (\S+)\s*$", re.MULTILINE)


@dataclass
class CornerTiming:
    setup_slack_ns: float
    hold_slack_ns: float
    slew_violations: int
    capacitance_violations: int
    fanout_violations: int


def count_value(text, name, source):
    try:
        value = int(text)
    except ValueError:
        raise MeasurementError(f"{source}: {name} is not a count: {text!r}") from None
    if value < 0:
        raise MeasurementError(f"{source}: {name} is negative: {value}")
    return value


def single(matches, name, source):
    if not matches:
        raise MeasurementError(f"{source}: no {name}")
    if len(set(matches)) > 1:
        raise MeasurementError(f"{source}: {name} given more than once with different values: {matches}")
    return matches[0]


# OPENSTA LOG
def parse_sta_log(text, source="STA log"):
    slacks = {"max": [], "min": []}
    for kind, value in SLACK.findall(text):
        slacks[kind].append(value)
    counts = {"slew": [], "capacitance": [], "fanout": []}
    for kind, value in COUNT.findall(text):
        counts[kind].append(value)

    figures = {}
    for kind, name in (("max", "setup slack"), ("min", "hold slack")):
        text_value = single(slacks[kind], name, source)
        try:
            value = float(text_value)
        except ValueError:
            raise MeasurementError(f"{source}: {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}: {name} is {text_value}, so no path was timed")
        figures[kind] = value
    violations = {kind: count_value(single(values, f"{kind} violation count", source),
                                    f"{kind} violation count", source)
                  for kind, values in counts.items()}
    return CornerTiming(figures["max"], figures["min"], violations["slew"],
                        violations["capacitance"], violations["fanout"])


# DETAILED ROUTE
def parse_drc_report(text):
    entries = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith("\t"):
            raise MeasurementError(f"DRC report: unexpected line {line!r}")
    return entries


def parse_route_metrics(text, source="route metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{source}: not a table of metrics")
    values = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise MeasurementError(f"{source}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasurementError(f"{source}: {key} is not a count: {value!r}")
        values[key] = value
    return values["detailedroute__route__drc_errors"], values["detailedroute__antenna__violating__nets"]


def route_violations(drc_text, metrics_text):
    listed = parse_drc_report(drc_text)
    counted, antenna = parse_route_metrics(metrics_text)
    if listed != counted:
        raise MeasurementError(f"DRC report lists {listed} violations, the route metrics count {counted}")
    return listed, antenna


# FIGURES
def combine(corners, drc, antenna):
    if not corners:
        raise MeasurementError("no corner was timed")
    setup = min(timing.setup_slack_ns for timing in corners.values())
    hold = min(timing.hold_slack_ns for timing in corners.values())
    slew = sum(timing.slew_violations for timing in corners.values())
    capacitance = sum(timing.capacitance_violations for timing in corners.values())
    fanout = sum(timing.fanout_violations for timing in corners.values())
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "slew_violations": slew,
        "capacitance_violations": capacitance,
        "fanout_violations": fanout,
        "violations": drc + antenna + slew + capacitance + fanout,
    }


def read_text(path):
    if not path.is_file():
        raise MeasurementError(f"missing report {path}")
    return path.read_text()


def run_sta(corner, liberty, results, work):
    for path in (liberty, results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef"):
        if not path.is_file():
            raise MeasurementError(f"missing {path}")
    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, odb=results / "6_final.odb", sdc=results / "6_final.sdc",
        spef=results / "6_final.spef", early=DERATE_EARLY, late=DERATE_LATE))
    with log.open("w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise MeasurementError(f"openroad exited with {status} at the {corner} corner, see {log}")
    if re.search(r"^\[?ERROR|^Error", text, re.MULTILINE):
        raise MeasurementError(f"openroad reported an error at the {corner} corner, see {log}")
    return parse_sta_log(text, source=str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedeit.flow_report")
    parser.add_argument("--work", type=Path, required=True, help="WORK_HOME of the flow run")
    parser.add_argument("--slow-lib", type=Path, required=True)
    parser.add_argument("--fast-lib", type=Path, required=True)
    arguments = parser.parse_args(argv)

    flow_path = Path(PLATFORM) / DESIGN / VARIANT
    results = arguments.work / "results" / flow_path
    reports = arguments.work / "reports" / flow_path
    logs = arguments.work / "logs" / flow_path
    try:
        drc, antenna = route_violations(read_text(reports / "5_route_drc.rpt"),
                                        read_text(logs / "5_2_route.json"))
        corners = {corner: run_sta(corner, liberty, results, arguments.work)
                   for corner, liberty in (("slow", arguments.slow_lib), ("fast", arguments.fast_lib))}
        figures = combine(corners, drc, antenna)
    except MeasurementError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner, timing in corners.items():
        print(f"{corner}: setup {timing.setup_slack_ns:.4f} ns, hold {timing.hold_slack_ns:.4f} ns, "
              f"slew {timing.slew_violations}, capacitance {timing.capacitance_violations}, "
              f"fanout {timing.fanout_violations}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
