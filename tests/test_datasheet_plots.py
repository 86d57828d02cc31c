"""Tests of the datasheet plots' readers."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_plots as plots  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_figures_known_answer(tmp_path):
    path = tmp_path / "post.log"
    write(str(path), "progress line\nt_access_ns = 1.881\nedges = 16\necho \"x = $&y\"\n")
    assert plots.figures(str(path)) == {"t_access_ns": 1.881, "edges": 16.0}


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.figures(str(tmp_path / "none.log"))


def test_log_without_figures_fails(tmp_path):
    path = tmp_path / "post.log"
    write(str(path), "ngspice crashed\n")
    with pytest.raises(plots.PlotError):
        plots.figures(str(path))


def access_tree(root, values):
    for (corner, temp), value in values.items():
        write(os.path.join(root, "spec", "access", f"{corner}_temp_{temp}", "post.log"),
              f"t_access_ns = {value}\n")


def test_access_runs_keep_corner_and_temperature(tmp_path):
    # Unequal values each way round, so a swap of corners or temperatures shows
    access_tree(str(tmp_path / "a"), {("ss", -40): 1.9, ("ss", 85): 1.7})
    access_tree(str(tmp_path / "b"), {("tt", "-40.0"): 1.1, ("tt", "85.0"): 1.3})
    runs = plots.access_runs([str(tmp_path / "a"), str(tmp_path / "b")])
    assert runs == {("ss", -40): 1.9, ("ss", 85): 1.7, ("tt", -40): 1.1, ("tt", 85): 1.3}


def test_access_plot_with_a_missing_corner_fails(tmp_path):
    access_tree(str(tmp_path), {(c, t): 1.0 for c in plots.CORNERS for t in (-40, 85)
                                if c != "fs"})
    with pytest.raises(plots.PlotError):
        plots.plot_access([str(tmp_path)], str(tmp_path), "test")


def test_offset_sigma_known_answer(tmp_path):
    # Samples of -2, 0 and +2 mV have a sample sigma of exactly 2 mV
    for k, value in enumerate((-2.0, 0.0, 2.0)):
        write(str(tmp_path / "spec" / "offset" / f"tt_sample_{k}" / "run.log"),
              f"offset_mv = {value}\n")
    assert plots.plot_offset(str(tmp_path), str(tmp_path), "test") == pytest.approx(2.0)
    assert (tmp_path / "datasheet_offset.png").stat().st_size > 0


def test_offset_with_no_samples_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.plot_offset(str(tmp_path), str(tmp_path), "test")
