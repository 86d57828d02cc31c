#!/usr/bin/env python3
"""Reset test of the test-mode controller in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "benches", "reset_tb.sv"),
           os.path.join(ROOT, "rtl", "sram32x8_tmctl.sv")]
RESULT = r"^reset_tb: {name} (\S+) of (\S+) \((\S*)\)\s*$"


class ReportError(Exception):
    pass


def unknown_bits(text, name):
    """Unknown bits from the bench's one result line of that name."""
    found = re.findall(RESULT.format(name=name), text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {name} line, found {len(found)}")
    count, width, mask = found[0]
    if not (count.isdigit() and width.isdigit()):
        raise ReportError(f"garbled result line: count {count!r}, width {width!r}")
    count, width = int(count), int(width)
    if width == 0 or len(mask) != width or set(mask) - {"0", "1"}:
        raise ReportError(f"garbled result line: width {width}, mask {mask!r}")
    if count != mask.count("1"):
        raise ReportError(f"result line counts {count} but its mask marks {mask.count('1')}")
    return count


def unknown_outputs(text):
    """Unknown output bits after reset."""
    return unknown_bits(text, "unknown_outputs")


def unknown_registers(text):
    """Unknown bits of the controller's inner registers after reset."""
    return unknown_bits(text, "unknown_registers")


def run(command, cwd, log):
    print("reset: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise ReportError(f"{command[0]} exited {result.returncode}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = os.path.abspath(args.folder or os.environ.get("SIGNOFF_DIR") or
                             os.path.join(ROOT, "build", "reset"))
    os.makedirs(folder, exist_ok=True)

    try:
        # Check the simulator
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ReportError(f"missing tool: {tool}")

        # Compile and run the bench
        image = os.path.join(folder, "reset_tb.vvp")
        run(["iverilog", "-g2012", "-o", image, "-s", "reset_tb"] + SOURCES,
            folder, os.path.join(folder, "iverilog.log"))
        output = run(["vvp", "-n", image], folder, os.path.join(folder, "vvp.log"))
        sys.stdout.write(output)

        count = unknown_outputs(output)

        # Fail on an inner register left unknown, since a search would carry it to the outputs
        registers = unknown_registers(output)
        if registers:
            raise ReportError(f"{registers} inner register bits unknown after reset")
    except ReportError as error:
        print(f"reset: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
