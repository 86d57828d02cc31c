#!/usr/bin/env python3
"""Test-mode band by corner from the band and model benches."""

import argparse
import os
import re
import sys

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CODES = tuple(range(8))
BAND_MV = 20.0
TOP_CODE = 7
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class TableError(Exception):
    pass


def bench_log(folder, bench, corner):
    """Log that holds a bench's printed figures in a signoff --out folder."""
    name = "command.log" if bench == "model" else "post.log"
    return os.path.join(folder, "spec", bench, corner, name)


def read_figures(path):
    """{name: value} of the lines 'name = number' that a bench printed."""
    if not os.path.isfile(path):
        raise TableError(f"missing file {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match[1], float(match[2])
            if name in figures:
                raise TableError(f"{path}: {name} is printed twice")
            figures[name] = value
    return figures


def figure(figures, name, path):
    try:
        return figures[name]
    except KeyError:
        raise TableError(f"{path}: no figure {name}") from None


def thresholds(figures, path):
    """Threshold of each data value in the expected-direction sense, in mV. The model
    prints V(dl) - V(dlb) at which q turns to 1, so a 1 reads right above offset_one_mv
    and a 0 right below offset_zero_mv, which is -offset_zero_mv in the 0's own sense."""
    own = figure(figures, "offset_mv", path)
    result = {1: figure(figures, "offset_one_mv", path),
              0: -figure(figures, "offset_zero_mv", path)}
    for value, threshold in result.items():
        # A threshold at or below zero means that the built-in offset helps the bit
        if not threshold > 0:
            raise TableError(f"{path}: the threshold for {value}s is {threshold:.1f} mV, so the "
                             "built-in offset does not oppose the bit")
    return result, own


def code_margins(figures, limits, path):
    """{code: {value: worst read of that value less its threshold}} in mV."""
    margins = {}
    for code in CODES:
        ones = figure(figures, f"dv1_code{code}_mv", path)
        zeros = figure(figures, f"dv0_code{code}_mv", path)
        both = figure(figures, f"dv_code{code}_mv", path)
        if abs(both - min(ones, zeros)) > 0.01:
            raise TableError(f"{path}: dv_code{code}_mv is {both:g}, not the smaller of "
                             f"{ones:g} and {zeros:g}")
        margins[code] = {1: ones - limits[1], 0: zeros - limits[0]}
    return margins


def worst(margins):
    """(margin, data value) of the read with the least margin."""
    value = min((1, 0), key=lambda data: margins[data])
    return margins[value], value


def corner_band(margins):
    """Failing code of the search from code 7 down, and the worst read of that code and
    of the code above it (None where there is no such code)."""
    failing = next((code for code in reversed(CODES) if worst(margins[code])[0] < 0), None)
    below = None if failing is None else worst(margins[failing])
    above = None if failing in (None, TOP_CODE) else worst(margins[failing + 1])
    met = (below is not None and above is not None
           and -below[0] >= BAND_MV and above[0] >= BAND_MV)
    return {"failing": failing, "below": below, "above": above, "met": met}


def reported_code(failing):
    # The controller reports the lowest passing code plus its guard step, at most 7
    if failing is None:
        return 0
    return min(failing + 2, TOP_CODE)


def margin_text(entry, sign):
    if entry is None:
        return "-"
    value, data = entry
    return f"{sign * value:.1f} ({data}s)"


def table(bands, limits, offsets):
    lines = ["| Corner | Amplifier offset (mV) | Threshold for 1s (mV) | Threshold for 0s (mV) "
             "| Failing code | Reported code | Margin below (mV) | Margin above (mV) "
             "| Both at least 20 mV |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, band in bands.items():
        failing = "none" if band["failing"] is None else str(band["failing"])
        lines.append(f"| {corner} | {offsets[corner]:.1f} | {limits[corner][1]:.1f} "
                     f"| {limits[corner][0]:.1f} "
                     f"| {failing} | {reported_code(band['failing'])} "
                     f"| {margin_text(band['below'], -1)} | {margin_text(band['above'], 1)} "
                     f"| {'yes' if band['met'] else 'no'} |")
    return lines


def code_table(margins):
    corners = list(margins)
    lines = ["| Code | " + " | ".join(f"{corner}, 1s | {corner}, 0s" for corner in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for code in reversed(CODES):
        cells = [f"{margins[corner][code][value]:.1f}" for corner in corners for value in (1, 0)]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("band", help="signoff --out folder of the band bench")
    parser.add_argument("--model", help="signoff --out folder of the model bench, the band "
                        "folder if not given")
    parser.add_argument("--corner", default=",".join(CORNERS),
                        help="corners with commas between them")
    args = parser.parse_args(argv)
    model_folder = args.model or args.band
    corners = [corner for corner in args.corner.split(",") if corner]

    try:
        if not corners:
            raise TableError("no corner given")
        limits, offsets, margins, bands = {}, {}, {}, {}
        for corner in corners:
            # Read the thresholds and the band's figures of each corner
            model_path = bench_log(model_folder, "model", corner)
            band_path = bench_log(args.band, "band", corner)
            print(f"band_table: {corner}: {model_path} and {band_path}", file=sys.stderr)
            limits[corner], offsets[corner] = thresholds(read_figures(model_path), model_path)
            margins[corner] = code_margins(read_figures(band_path), limits[corner], band_path)
            bands[corner] = corner_band(margins[corner])
            print(f"band_table: {corner}: failing code "
                  f"{bands[corner]['failing']}", file=sys.stderr)
    except TableError as error:
        print(f"band_table: {error}", file=sys.stderr)
        return 2

    print("\n".join(table(bands, limits, offsets)))
    print()
    print("Worst read less its threshold, by code (mV)")
    print()
    print("\n".join(code_table(margins)))
    missed = [corner for corner, band in bands.items() if not band["met"]]
    if missed:
        print(f"band_table: band of {BAND_MV:g} mV missed at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
