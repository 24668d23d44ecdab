import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from bedeit.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sequencer_pkg.sv", "rtl/sequencer.sv", "tb/sequencer_tb.sv"]
SUMMARY = re.compile(r"^SUMMARY failures=(\d+) cycles=(\d+)\s*$")
FINISH = re.compile(r"\$finish called at")


def parse_summary(text):
    summaries = [SUMMARY.match(line) for line in text.splitlines() if line.startswith("SUMMARY")]
    if not summaries:
        raise MeasurementError("the testbench printed no summary line")
    if len(summaries) > 1:
        raise MeasurementError("the testbench printed more than one summary line")
    if summaries[0] is None:
        raise MeasurementError("the summary line is garbled")
    if not FINISH.search(text):
        raise MeasurementError("the testbench did not reach $finish")
    failures, cycles = (int(value) for value in summaries[0].groups())
    if cycles == 0:
        raise MeasurementError("the testbench checked no cycle")
    return {"failures": failures, "cycles": cycles}


def run(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_tb.vvp"
    image.unlink(missing_ok=True)

    compile_log = folder / "iverilog.log"
    with compile_log.open("w") as log:
        status = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
             *(str(ROOT / source) for source in SOURCES)],
            stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed with {status}, see {compile_log}")

    run_log = folder / "vvp.log"
    start = time.monotonic()
    with run_log.open("w") as log:
        status = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    text = run_log.read_text()
    if status != 0:
        raise MeasurementError(f"vvp failed with {status}, see {run_log}")
    figures = parse_summary(text)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"vvp ran {figures['cycles']} cycles in {seconds:.1f} s", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedeit.sequencer_bench")
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("sequencer_bench: no work folder, give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = run(folder)
    except (MeasurementError, OSError) as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
