#!/usr/bin/env python3
"""Draws the drawn core of Siewake: one GDS per block and a PNG of each."""

import argparse
import importlib
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

BLOCKS = ["lna_stage", "cf_bank", "bias_mirror", "lna_buffer"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="*", default=BLOCKS)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()

    unknown = [name for name in args.blocks if name not in BLOCKS]
    if unknown:
        parser.error(f"no such block: {' '.join(unknown)}")

    for name in args.blocks:
        folder = os.path.join(args.out, name)
        block, cells = importlib.import_module(name).draw(os.path.join(folder, "devices"))
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        seen = set()
        for cell in cells:
            if cell.name not in seen:
                library.add(cell)
                seen.add(cell.name)
        library.write_gds(os.path.join(args.out, f"{name}.gds"))
        print(f"{name}: {args.out}/{name}.gds")


if __name__ == "__main__":
    main()
