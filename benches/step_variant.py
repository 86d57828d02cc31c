#!/usr/bin/env python3
"""Copies of the macro benches at other step control, for convergence runs."""

import argparse
import os
import re
import sys

import stimulus

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
CONFIG = os.path.join(ROOT, "signoff", "sram32x8.toml")
TRAN = re.compile(r"^\.tran 10p (\S+) 0 \S+$", re.M)
TRTOL = re.compile(r"^\.options trtol=\S+$", re.M)
XTRTOL = re.compile(r"^set xtrtol=\S+\n", re.M)
# Benches whose step control lives in the deck rather than in the stimulus
DECK_STEP = ("testmode",)
CHOICES = tuple(stimulus.SEQUENCES) + DECK_STEP
DEFAULT_BENCHES = ("func", "testmode")


def with_step(text, what, step_ps, trtol):
    stop = TRAN.search(text)
    if not stop or len(TRTOL.findall(text)) != 1:
        raise SystemExit(f"step_variant: {what} has no single .options trtol and .tran line")
    text = TRTOL.sub(f".options trtol={trtol:g}", text)
    text = TRAN.sub(f".tran 10p {stop[1]} 0 {step_ps:g}p", text)

    # Set xtrtol too where there are XSPICE devices, because ngspice otherwise
    # lowers any trtol above 1 to 1 in a deck that holds them
    text = XTRTOL.sub("", text)
    if trtol > 1 and re.search(r"^a\w+ ", text, re.M):
        if trtol != int(trtol):
            raise SystemExit(f"step_variant: {what} has XSPICE devices, so trtol must be a whole number")
        text = text.replace(".control\n", f".control\nset xtrtol={trtol:g}\n", 1)
    return text


def deck_text(bench):
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        deck = handle.read()
    return deck.replace(".include macro.inc", f".include {BENCHES}/macro.inc")


def variant_texts(bench, step_ps, trtol, loose=None):
    """{name in the folder: text} of one bench's copy at the given step control. A
    bench that switches trtol between its read phases takes loose outside them, and
    trtol throughout when loose is None."""
    if bench in DECK_STEP:
        if loose is not None:
            raise SystemExit(f"step_variant: {bench} has one trtol for the whole run")
        return {f"{bench}.sp": with_step(deck_text(bench), f"benches/{bench}.sp", step_ps, trtol)}
    if loose is not None and bench not in stimulus.LOOSE_TRTOL:
        raise SystemExit(f"step_variant: {bench} has no read phases of its own step control")

    # The stimulus holds the step control, so it is written beside the deck
    text = stimulus.stimulus_text(bench, step_ps, trtol, trtol if loose is None else loose)
    return {f"stim/{bench}.inc": text, f"{bench}.sp": deck_text(bench)}


def write_config(folder, benches, minutes):
    # Point the chosen benches at the copies, and leave every other bench as it is
    with open(CONFIG) as handle:
        blocks = re.split(r"(?=^\[)", handle.read(), flags=re.M)
    found = set()
    for index, block in enumerate(blocks):
        name = re.search(r'^name = "(\w+)"$', block, re.M)
        if not block.startswith("[[bench]]") or not name or name[1] not in benches:
            continue
        bench = name[1]
        deck = os.path.relpath(os.path.join(folder, f"{bench}.sp"), ROOT)
        block, count = re.subn(rf'^deck = "benches/{bench}\.sp"$', f'deck = "{deck}"', block, flags=re.M)
        if count != 1:
            raise SystemExit(f"step_variant: {CONFIG} has no deck benches/{bench}.sp for {bench}")

        # Give the slow reference runs room
        block = re.sub(r"^minutes = \S+\n", "", block, flags=re.M)
        block = re.sub(r"^(deck = .*\n)", rf"\1minutes = {minutes:g}\n", block, flags=re.M)
        blocks[index] = block
        found.add(bench)
    if missing := set(benches) - found:
        raise SystemExit(f"step_variant: {CONFIG} has no bench {', '.join(sorted(missing))}")
    path = os.path.join(folder, "sram32x8.toml")
    with open(path, "w") as handle:
        handle.write("".join(blocks))
    return path


def write_variant(folder, benches, step_ps, trtol, minutes, loose=None):
    """Write the copies and their configuration into folder, and return its path."""
    folder = os.path.abspath(folder)
    if not folder.startswith(os.path.join(ROOT, "build") + os.sep):
        raise SystemExit("step_variant: the copies belong under build/")
    os.makedirs(os.path.join(folder, "stim"), exist_ok=True)
    for bench in benches:
        for name, text in variant_texts(bench, step_ps, trtol, loose).items():
            path = os.path.join(folder, name)
            with open(path, "w") as handle:
                handle.write(text)
            print(f"wrote {os.path.relpath(path, ROOT)}")
    config = write_config(folder, benches, minutes)
    print(f"wrote {os.path.relpath(config, ROOT)}")
    return config


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, required=True, help="maximum step in ps")
    parser.add_argument("--trtol", type=float, required=True)
    parser.add_argument("--loose", type=float,
                        help="trtol outside the read phases of a bench that switches it (default: --trtol)")
    parser.add_argument("--bench", nargs="+", choices=CHOICES, default=list(DEFAULT_BENCHES))
    parser.add_argument("--minutes", type=float, default=75, help="time-out of each run")
    parser.add_argument("--out", help="folder under build/ (default build/step/<step>ps_trtol<trtol>)")
    args = parser.parse_args(argv)
    folder = args.out or os.path.join(ROOT, "build", "step", f"{args.step:g}ps_trtol{args.trtol:g}")
    config = write_variant(folder, args.bench, args.step, args.trtol, args.minutes, args.loose)
    config = os.path.relpath(config, ROOT)
    print(f"run it with: signoff sim {config} {args.bench[0]} --corner tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
