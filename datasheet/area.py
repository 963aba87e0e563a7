#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


class LayoutError(Exception):
    pass


def measure(path):
    try:
        import klayout.db as db
    except ImportError:
        raise LayoutError("this Python has no klayout module") from None
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise LayoutError(f"{path}: the top cell {tops[0].name} is empty")
    return tops[0].name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description="bounding box of a layout's top cell")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        name, width, height = measure(arguments.gds)
    except LayoutError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(f"layout {arguments.gds}\ncell {name}\nwidth_um {width:.3f}\n"
                                   f"height_um {height:.3f}\narea_um2 {width * height:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
