import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import bias, clamp, input_stage, output_stage, servo, top  # noqa: E402
from layout.common import DeviceLibrary  # noqa: E402

BLOCKS = {"bias": bias, "clamp": clamp, "servo": servo, "input_stage": input_stage,
          "output_stage": output_stage}
TOP = "bedeit"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=[*BLOCKS, TOP])
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()

    # The top cell places every leaf, so asking for it builds them all.
    leaves = list(BLOCKS) if TOP in args.cells else args.cells
    out = Path(args.out)
    library = DeviceLibrary(out / "devices")
    names = {cell: BLOCKS[cell].request(library) for cell in leaves}
    library.generate()
    blocks = {cell: BLOCKS[cell].build(library, names[cell]) for cell in leaves}

    # Rings around placed groups are sized from the devices, so they are drawn in a second pass.
    library.generate()
    for cell, block in blocks.items():
        if hasattr(BLOCKS[cell], "finish"):
            BLOCKS[cell].finish(library, block)
        block.write(out / f"{cell}.gds")
        print(f"{cell}: {out / (cell + '.gds')}")

    if TOP in args.cells:
        top.build(blocks).write(out / f"{TOP}.gds")
        print(f"{TOP}: {out / (TOP + '.gds')}")


if __name__ == "__main__":
    main()
