#!/usr/bin/env python3
"""Copies of func and testmode at other step control, for convergence runs."""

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


def write_config(folder, minutes):
    # Point func and testmode at the copies, and leave every other bench as it is
    with open(CONFIG) as handle:
        text = handle.read()
    for bench in ("func", "testmode"):
        block = re.compile(rf'(deck = )"benches/{bench}\.sp"(\n[^\[]*?minutes = )\S+')
        if not block.search(text):
            raise SystemExit(f"step_variant: {CONFIG} has no deck and minutes for {bench}")
        deck = os.path.relpath(os.path.join(folder, f"{bench}.sp"), ROOT)
        text = block.sub(rf'\1"{deck}"\g<2>{minutes:g}', text)
    with open(os.path.join(folder, "sram32x8.toml"), "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, required=True, help="maximum step in ps")
    parser.add_argument("--trtol", type=float, required=True)
    parser.add_argument("--minutes", type=float, default=75, help="time-out of each run")
    parser.add_argument("--out", help="folder under build/ (default build/step/<step>ps_trtol<trtol>)")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.out or os.path.join(
        ROOT, "build", "step", f"{args.step:g}ps_trtol{args.trtol:g}"))
    if not folder.startswith(os.path.join(ROOT, "build") + os.sep):
        raise SystemExit("step_variant: the copies belong under build/")
    os.makedirs(folder, exist_ok=True)

    # Write func's stimulus, which holds its step control, beside its deck
    texts = {
        "stim/func.inc": with_step(stimulus.stimulus_text("func"), "func's stimulus",
                                   args.step, args.trtol),
        "func.sp": deck_text("func"),
        "testmode.sp": with_step(deck_text("testmode"), "benches/testmode.sp",
                                 args.step, args.trtol),
    }
    os.makedirs(os.path.join(folder, "stim"), exist_ok=True)
    for name, text in texts.items():
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {os.path.relpath(path, ROOT)}")

    # Write the configuration that runs the copies
    write_config(folder, args.minutes)
    config = os.path.relpath(os.path.join(folder, "sram32x8.toml"), ROOT)
    print(f"wrote {config}")
    print(f"run it with: signoff sim {config} func --corner tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
