#!/usr/bin/env python3
"""Figures of two runs of the same benches, judged by the step-control rule."""

import argparse
import os
import re
import sys

import measure

# A time within 1 %, a voltage within 5 mV, and a count or flag exactly
TIME_SHARE = 0.01
VOLT_MV = 5.0


def tolerance(name, reference):
    """Allowed difference of one figure, from the figures of the reference run."""
    value = reference[name]
    if name.endswith("_mv"):
        return VOLT_MV
    if name == "v_bl_min":
        return VOLT_MV / 1e3
    if name == "fast_margin_ps":
        # A difference of two times is held to 1 % of the later one
        return TIME_SHARE * reference["t50_ns"] * 1e3
    if name.startswith("wl_fall_after_sae"):
        # A difference of two times is held to 1 % of the access, or of t50 in trim
        return TIME_SHARE * reference.get("t_access_ns", reference.get("t50_ns", 0.0))
    if name.endswith("_ns") or name == "slow_ratio":
        return TIME_SHARE * abs(value)
    return 0.0


def cost(folder):
    """(accepted points, time points, CPU seconds) from a run's ngspice log."""
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the log in {folder}: {error}") from error
    # Take the last report of each, in case a resumed run prints more than one
    found = [re.findall(pattern, text) for pattern in
             (r"No\. of Data Rows : (\d+)", r"Transient timepoints = (\d+)",
              r"Total analysis time \(seconds\) = ([\d.]+)")]
    if not all(found):
        raise measure.MeasureError(f"{folder}/run.log lacks the points or the analysis time")
    return int(found[0][-1]), int(found[1][-1]), float(found[2][-1])


def points(run, bench, corner):
    """Run folders of one bench at a corner, one for each point of its --at sweep."""
    folder = os.path.join(run, "spec", bench)
    try:
        names = sorted(name for name in os.listdir(folder)
                       if name == corner or name.startswith(f"{corner}_"))
    except OSError as error:
        raise measure.MeasureError(f"cannot list {folder}: {error}") from error
    if not names:
        raise measure.MeasureError(f"{folder} holds no run at {corner}")
    return names


def compare(reference_run, chosen_run, bench, point):
    """Rows (figure, reference, chosen, difference, allowed) and both runs' costs."""
    folders = [os.path.join(run, "spec", bench, point) for run in (reference_run, chosen_run)]
    reference, chosen = (measure.measure(bench, folder) for folder in folders)
    rows = []
    for name in reference:
        if name not in chosen:
            raise measure.MeasureError(f"{bench}: {name} is missing from {folders[1]}")
        difference = chosen[name] - reference[name]
        rows.append((name, reference[name], chosen[name], difference, tolerance(name, reference)))
    return rows, [cost(folder) for folder in folders]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="run folder of the 10 ps reference")
    parser.add_argument("chosen", help="run folder at the step control under test")
    parser.add_argument("bench", nargs="+", choices=sorted(measure.BENCHES))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    failed = 0
    for bench in args.bench:
        try:
            results = [(point, *compare(args.reference, args.chosen, bench, point))
                       for point in points(args.reference, bench, args.corner)]
        except measure.MeasureError as error:
            print(f"{bench}: {error}", file=sys.stderr)
            return 1
        for point, rows, costs in results:
            failed += report(bench, point, rows, costs)
    print(f"figures outside the rule: {failed}")
    return 1 if failed else 0


def report(bench, point, rows, costs):
    """Print each figure against the reference, and return how many fall outside."""
    failed = 0
    print(f"== {bench} at {point}")
    print(f"{'figure':24} {'reference':>12} {'chosen':>12} {'difference':>12} {'allowed':>10}")
    for name, reference, chosen, difference, allowed in rows:
        verdict = "" if abs(difference) <= allowed + 1e-12 else "  OUTSIDE"
        failed += bool(verdict)
        print(f"{name:24} {reference:12.6g} {chosen:12.6g} {difference:+12.4g} {allowed:10.3g}{verdict}")
    for what, (rows_written, steps, seconds) in zip(("reference", "chosen"), costs):
        print(f"{what}: {rows_written} points, {steps} time points, {seconds:.1f} s of CPU")
    return failed


if __name__ == "__main__":
    sys.exit(main())
