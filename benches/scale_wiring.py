#!/usr/bin/env python3
"""Rerun a finished macro bench with the extracted slice's wiring capacitance scaled."""

import argparse
import os
import re
import shutil
import subprocess
import sys

import spice_run

# Extracted wiring capacitors are named Cw<n> by the extraction
WIRE = re.compile(r"^(Cw\d+\s+\S+\s+\S+\s+)([0-9.eE+-]+)(\s*.*)$")


class ScaleError(Exception):
    pass


def scale_text(text, factor):
    """Multiply every extracted wiring capacitor by factor; return the text and the count."""
    lines = []
    count = 0
    for line in text.splitlines(keepends=True):
        match = WIRE.match(line.rstrip("\n"))
        if match:
            try:
                value = float(match.group(2)) * factor
            except ValueError as error:
                raise ScaleError(f"unparsed capacitor: {line.strip()}") from error
            line = f"{match.group(1)}{value:.6g}{match.group(3)}\n"
            count += 1
        lines.append(line)
    if count == 0:
        raise ScaleError("no extracted wiring capacitor (Cw...) found")
    return "".join(lines), count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="finished run folder of signoff, holding run.sp and cells.spice")
    parser.add_argument("bench", help="bench name, for benches/measure.py")
    parser.add_argument("factor", type=float)
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.run, "cells.spice")) as handle:
            cells, count = scale_text(handle.read(), args.factor)
        shutil.rmtree(args.out, ignore_errors=True)
        os.makedirs(args.out)
        shutil.copy(os.path.join(args.run, "run.sp"), args.out)
        with open(os.path.join(args.out, "cells.spice"), "w") as handle:
            handle.write(cells)
    except (OSError, ScaleError) as error:
        print(f"scale_wiring: {error}", file=sys.stderr)
        return 1
    print(f"scale_wiring: {count} wiring capacitors times {args.factor:g}, running {args.bench}")
    if spice_run.run(args.out, "run.sp", os.path.join(args.out, "run.log")):
        print(f"scale_wiring: ngspice failed, see {args.out}/run.log", file=sys.stderr)
        return 1
    here = os.path.dirname(os.path.abspath(__file__))
    return subprocess.run([sys.executable, os.path.join(here, "measure.py"), args.bench,
                           "--dir", args.out]).returncode


if __name__ == "__main__":
    sys.exit(main())
