"""Known-answer tests of the logic bench's script."""

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

ICARUS = shutil.which("iverilog") and shutil.which("vvp")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def project_copy(path):
    """The controller, the model and the bench in a scratch project."""
    for folder in ("rtl", "benches"):
        os.makedirs(path / folder)
    for source in logic.SOURCES + ["benches/logic.py"]:
        shutil.copy(os.path.join(ROOT, source), path / source)
    return path


def run_script(path, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(path / "run"), **(env or {}))
    return subprocess.run([sys.executable, str(path / "benches" / "logic.py")], capture_output=True,
                          text=True, env=environment, timeout=300)


# Parser

def test_clean_run_counts_zero():
    assert logic.parse(read("logic_clean.log")) == 0


def test_missing_guard_counts_every_failure():
    assert logic.parse(read("logic_no_guard.log")) == 32


@pytest.mark.parametrize("name", ["logic_unequal_first.log", "logic_unequal_last.log"])
def test_unequal_case_counts_add_up_in_either_order(name):
    assert logic.parse(read(name)) == 4


@pytest.mark.parametrize("name, reason", [
    ("logic_no_final.log", "no final line"),
    ("logic_garbled_final.log", "garbled final line"),
    ("logic_total_mismatch.log", "add up to another number"),
    ("logic_missing_case.log", "no result for case normal"),
    ("logic_no_checks.log", "ran no check"),
    ("logic_uncounted_failure.log", "failure lines against its count"),
])
def test_broken_output_is_refused(name, reason):
    with pytest.raises(logic.BenchError, match=reason):
        logic.parse(read(name))


def test_empty_output_is_refused():
    with pytest.raises(logic.BenchError, match="no final line"):
        logic.parse("")


def test_garbled_result_line_is_refused():
    text = read("logic_clean.log").replace("result normal: checks 283", "result normal: checks 2x3")
    with pytest.raises(logic.BenchError, match="garbled result line"):
        logic.parse(text)


# Script

def test_missing_icarus_fails(tmp_path):
    done = run_script(project_copy(tmp_path), env={"PATH": str(tmp_path / "empty")})
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert "failures =" not in done.stdout


@pytest.mark.skipif(not ICARUS, reason="Icarus is not installed")
def test_compile_error_fails(tmp_path):
    path = project_copy(tmp_path)
    with open(path / "benches" / "logic_tb.sv", "a") as handle:
        handle.write("module broken (;\n")
    done = run_script(path)
    assert done.returncode != 0
    assert "iverilog exited" in done.stderr
    assert "failures =" not in done.stdout


@pytest.mark.skipif(not ICARUS, reason="Icarus is not installed")
def test_product_controller_passes(tmp_path):
    done = run_script(project_copy(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "failures = 0"


@pytest.mark.skipif(not ICARUS, reason="Icarus is not installed")
def test_planted_fault_fails_the_bench(tmp_path):
    path = project_copy(tmp_path)
    patch = os.path.join(ROOT, "tests", "faults", "logic_no_guard.patch")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", patch], cwd=path, check=True,
                   capture_output=True)
    done = run_script(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "failures = 32"
    assert "FAIL code3_fails: search 1: code 4, expected 5" in done.stdout
