"""Known-answer tests of the step-control comparison and the bench copies."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import convergence  # noqa: E402
import measure  # noqa: E402
import step_variant  # noqa: E402
import stimulus  # noqa: E402
from test_measure import trim_columns, write  # noqa: E402

LOG = "No. of Data Rows : {rows}\nTotal analysis time (seconds) = {cpu}\nTransient timepoints = {points}\n"


def trim_run(root, delays, t50, cpu=100.0):
    folder = root / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    write(folder / "trim.dat", trim_columns(stimulus.trim_sequence(), delays, t50))
    (folder / "run.log").write_text(LOG.format(rows=3000, cpu=cpu, points=4000))
    return root


def line(shift=0.0):
    return {c: (0.42 + 0.09 * c) * 1e-9 + (shift if c == 7 else 0.0) for c in range(8)}


def verdicts(rows):
    return {name: abs(difference) <= allowed + 1e-12 for name, _, _, difference, allowed in rows}


def test_tolerance_by_kind_of_figure():
    reference = {"t_sae4_ns": 0.8, "t50_ns": 0.5, "dv_code4_mv": 250.0, "slow_ratio": 1.35,
                 "fast_margin_ps": 70.0, "monotonic": 1, "t_access_ns": 1.2,
                 "wl_fall_after_sae_ns": 0.2, "v_bl_min": 0.4}
    assert convergence.tolerance("t_sae4_ns", reference) == pytest.approx(0.008)
    assert convergence.tolerance("dv_code4_mv", reference) == 5.0
    assert convergence.tolerance("slow_ratio", reference) == pytest.approx(0.0135)
    # A difference of two times takes 1 % of the later time, not of itself
    assert convergence.tolerance("fast_margin_ps", reference) == pytest.approx(5.0)
    assert convergence.tolerance("wl_fall_after_sae_ns", reference) == pytest.approx(0.012)
    assert convergence.tolerance("v_bl_min", reference) == pytest.approx(0.005)
    assert convergence.tolerance("monotonic", reference) == 0.0


def test_equal_runs_pass_and_give_their_cost(tmp_path):
    reference = trim_run(tmp_path / "reference", line(), 0.5e-9, cpu=400.0)
    chosen = trim_run(tmp_path / "chosen", line(), 0.5e-9, cpu=100.0)
    rows, costs = convergence.compare(reference, chosen, "trim", "tt")
    assert all(verdicts(rows).values())
    assert costs == [(3000, 4000, 400.0), (3000, 4000, 100.0)]


@pytest.mark.parametrize("shift", [15e-12, -15e-12])
def test_late_or_early_code_is_outside(tmp_path, shift):
    # 15 ps on code 7's 1.05 ns is 1.4 %, in either direction
    reference = trim_run(tmp_path / "reference", line(), 0.5e-9)
    chosen = trim_run(tmp_path / "chosen", line(shift), 0.5e-9)
    rows, _ = convergence.compare(reference, chosen, "trim", "tt")
    outside = [name for name, ok in verdicts(rows).items() if not ok]
    assert outside == ["dv_code7_mv", "t_sae7_ns", "slow_ratio"]
    assert convergence.main([str(reference), str(chosen), "trim"]) == 1


def test_run_without_log_fails(tmp_path):
    reference = trim_run(tmp_path / "reference", line(), 0.5e-9)
    chosen = trim_run(tmp_path / "chosen", line(), 0.5e-9)
    os.remove(chosen / "spec" / "trim" / "tt" / "run.log")
    with pytest.raises(measure.MeasureError):
        convergence.compare(reference, chosen, "trim", "tt")
    assert convergence.main([str(reference), str(chosen), "trim"]) == 1


def test_variant_moves_only_the_step_control():
    texts = step_variant.variant_texts("trim", 10, 1)
    original = stimulus.stimulus_text("trim").splitlines()
    copy = texts["stim/trim.inc"].splitlines()
    step = (".options trtol=", "option trtol=", ".tran ")
    assert len(original) == len(copy)
    assert [a for a in original if not a.startswith(step)] == [b for b in copy if not b.startswith(step)]
    assert {b for b in copy if "trtol=" in b} == {".options trtol=1", "option trtol=1"}
    assert [b for b in copy if b.startswith(".tran ")] == [".tran 10p 110n 0 10p"]
    assert f".include {step_variant.BENCHES}/macro.inc" in texts["trim.sp"]


def test_variant_keeps_the_read_phases_apart():
    copy = step_variant.variant_texts("trim", 200, 0.3, loose=7)["stim/trim.inc"]
    assert ".options trtol=7" in copy
    assert [line for line in copy.splitlines() if line.startswith("option ")][:2] == [
        "option trtol=0.3", "option trtol=7"]
    with pytest.raises(SystemExit):
        step_variant.variant_texts("func", 200, 0.3, loose=7)


def test_variant_of_an_xspice_deck_sets_xtrtol():
    text = step_variant.variant_texts("testmode", 200, 4)["testmode.sp"]
    assert ".options trtol=4" in text and "set xtrtol=4" in text
    with pytest.raises(SystemExit):
        step_variant.variant_texts("testmode", 200, 2.5)


def test_every_point_of_a_sweep_is_compared(tmp_path):
    for point in ("tt_temp_-40", "tt_temp_85", "ss_temp_-40"):
        (tmp_path / "spec" / "access" / point).mkdir(parents=True)
    assert convergence.points(tmp_path, "access", "tt") == ["tt_temp_-40", "tt_temp_85"]
    with pytest.raises(measure.MeasureError):
        convergence.points(tmp_path, "access", "ff")
    with pytest.raises(measure.MeasureError):
        convergence.points(tmp_path, "diff", "tt")
