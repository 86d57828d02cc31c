#!/usr/bin/env python3
"""Test-mode controller bench on the timed model, in Icarus."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/sram32x8_tmctl.sv", "rtl/sram32x8_model.sv", "benches/logic_tb.sv"]
TOP = "logic_tb"
CASES = ("code7_fails", "code6_fails", "code5_fails", "code3_fails", "code0_fails", "none_fails",
         "code7_word7_fails", "code4_word7_fails", "code0_word6_fails", "restart_after_fail",
         "restart_after_drop", "normal")
RUN_SECONDS = 120

FAIL = re.compile(r"FAIL (\w+): (.+)")
RESULT = re.compile(r"result (\w+): checks (\d+), failures (\d+)")
FINAL = re.compile(r"logic_tb: cases (\d+), checks (\d+), failures (\d+)")


class BenchError(Exception):
    pass


def parse(text, cases=CASES):
    """Failures counted by the bench, with every count cross-checked."""
    fails = {}
    results = {}
    final = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()

        # Take each line that the bench reports with, whole or not at all
        if line.startswith("FAIL"):
            match = FAIL.fullmatch(line)
            if not match:
                raise BenchError(f"line {number}: garbled failure line: {line!r}")
            fails[match[1]] = fails.get(match[1], 0) + 1
        elif line.startswith("result"):
            match = RESULT.fullmatch(line)
            if not match:
                raise BenchError(f"line {number}: garbled result line: {line!r}")
            if match[1] in results:
                raise BenchError(f"line {number}: second result for case {match[1]}")
            if final is not None:
                raise BenchError(f"line {number}: result for case {match[1]} after the final line")
            results[match[1]] = (int(match[2]), int(match[3]))
        elif line.startswith("logic_tb:"):
            match = FINAL.fullmatch(line)
            if not match:
                raise BenchError(f"line {number}: garbled final line: {line!r}")
            if final is not None:
                raise BenchError(f"line {number}: second final line")
            final = tuple(int(group) for group in match.groups())

    # Require every case once, each with checks that ran
    if final is None:
        raise BenchError("no final line 'logic_tb: cases N, checks N, failures N'")
    missing = [name for name in cases if name not in results]
    if missing:
        raise BenchError(f"no result for case {', '.join(missing)}")
    unknown = sorted(set(results) - set(cases))
    if unknown:
        raise BenchError(f"result for unknown case {', '.join(unknown)}")
    for name, (checks, failures) in results.items():
        if checks == 0:
            raise BenchError(f"case {name} ran no check")
        if fails.get(name, 0) != failures:
            raise BenchError(f"case {name} printed {fails.get(name, 0)} failure lines against its count of {failures}")
    stray = sorted(set(fails) - set(cases))
    if stray:
        raise BenchError(f"failure lines for unknown case {', '.join(stray)}")

    # Cross-check the totals against the cases
    cases_run, checks_run, failures = final
    if cases_run != len(cases):
        raise BenchError(f"final line counts {cases_run} cases, expected {len(cases)}")
    if checks_run != sum(checks for checks, _ in results.values()):
        raise BenchError(f"final line counts {checks_run} checks, the cases add up to another number")
    if failures != sum(count for _, count in results.values()):
        raise BenchError(f"final line counts {failures} failures, the cases add up to another number")
    return failures


def run(command, log, seconds):
    print(f"logic: {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {seconds} s") from None
    with open(log, "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{TOP}.vvp")

    try:
        # Find Icarus
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")

        # Compile and run every case
        sources = [os.path.join(ROOT, source) for source in SOURCES]
        run(["iverilog", "-g2012", "-s", TOP, "-o", image, *sources], os.path.join(folder, "compile.log"), 60)
        text = run(["vvp", "-n", image], os.path.join(folder, "run.log"), RUN_SECONDS)

        # Relay the bench's report, then judge it
        for line in text.splitlines():
            if line.startswith(("FAIL", "case", "result")):
                print(line)
        failures = parse(text)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
