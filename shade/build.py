# ----------------------------------------------------------------------------
# build.py : write the GDS of every cell
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

from shade import template as slice_template
from shade.cells import CELLS, generator


def main():
    parser = argparse.ArgumentParser(description="write the GDS of shade33 cells")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args()
    if args.list:
        print(" ".join(args.cells))
        return

    template = slice_template.load()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        generator(cell).build(template).write(out / f"{cell}.gds")


if __name__ == "__main__":
    main()
