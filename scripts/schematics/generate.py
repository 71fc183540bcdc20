import argparse
from pathlib import Path

import bias_dac
import quantizer_clock
import sample_hold_cells

MODULES = (bias_dac, quantizer_clock, sample_hold_cells)
ROOT = Path(__file__).resolve().parents[2]


def collect():
    cells = {}
    for module in MODULES:
        for name, build in module.CELLS.items():
            if name in cells:
                raise ValueError(f"cell {name} is defined in two modules")
            cells[name] = build
    return cells


CELLS = collect()


def main():
    parser = argparse.ArgumentParser(description="Write the generated leaf schematics as xschem/CELL.sch.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"one of {', '.join(CELLS)} (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "xschem", help="folder to write into")
    args = parser.parse_args()
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}")

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        path = args.out / f"{name}.sch"
        CELLS[name]().write(path)
        print(path)


if __name__ == "__main__":
    main()
