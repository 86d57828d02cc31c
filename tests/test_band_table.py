"""Known-answer tests of the test-mode band table."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import band_table  # noqa: E402

# The model's thresholds as V(dl) - V(dlb) at which q turns to 1: a 1 must clear
# +60 mV and a 0 must go below -64 mV, so the two differ and a swap shows
OFFSET_ONE = 60.0
OFFSET_ZERO = -64.0

# dv1 and dv0 by code from 7 down: code 3 fails on its 0 read only, 24 mV under 64,
# and code 4's worst read is its 0 read, 26 mV over 64
CLEAN = {7: (300, 310), 6: (250, 260), 5: (200, 190), 4: (95, 90),
         3: (70, 40), 2: (20, 30), 1: (5, 8), 0: (-3, 1)}


def write_model(folder, corner, one=OFFSET_ONE, zero=OFFSET_ZERO, own=-0.8, extra=""):
    path = folder / "spec" / "model" / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text(
        f"model: access in Icarus\ncpu: block decks 12 s\nc_sa_ff = 23.4\n"
        f"offset_mv = {own}\noffset_one_mv = {one}\noffset_zero_mv = {zero}\n{extra}")


def write_band(folder, corner, codes=CLEAN, skip=(), extra=""):
    path = folder / "spec" / "band" / corner
    path.mkdir(parents=True, exist_ok=True)
    lines = []
    for code, (ones, zeros) in codes.items():
        for name, value in ((f"dv_code{code}_mv", min(ones, zeros)),
                            (f"dv1_code{code}_mv", ones), (f"dv0_code{code}_mv", zeros),
                            (f"t_sae{code}_ns", 0.4 + 0.09 * code)):
            if name not in skip:
                lines.append(f"{name} = {value:.6g}")
    (path / "post.log").write_text("\n".join(lines) + "\n" + extra)


def run(folder, capsys, *args):
    status = band_table.main([str(folder), *args])
    output = capsys.readouterr()
    return status, output.out, output.err


def row(out, corner):
    for line in out.splitlines():
        if line.startswith(f"| {corner} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row for {corner}")


def test_known_answer_on_one_corner(tmp_path, capsys):
    print("band_table: code 3 fails on its 0 read at tt")
    write_model(tmp_path, "tt")
    write_band(tmp_path, "tt")
    status, out, _ = run(tmp_path, capsys, "--corner", "tt")
    assert status == 0
    assert row(out, "tt") == ["tt", "-0.8", "60.0", "64.0", "3", "5", "24.0 (0s)", "26.0 (0s)",
                              "yes"]


def test_sign_of_the_zero_threshold():
    print("band_table: a 0 read is judged against -offset_zero_mv")
    limits, own = band_table.thresholds({"offset_mv": 1.5, "offset_one_mv": 60.0,
                                         "offset_zero_mv": -64.0}, "model")
    assert limits == {1: 60.0, 0: 64.0} and own == 1.5
    # A 0 read with dl 50 mV below dlb stays above -64 mV, so it reads 1 and fails
    margins = band_table.code_margins(
        {f"{prefix}_code{code}_mv": value for code in range(8)
         for prefix, value in (("dv", 50.0), ("dv1", 100.0), ("dv0", 50.0))},
        limits, "band")
    assert margins[0] == {1: 40.0, 0: -14.0}


def test_offset_that_helps_the_bit_fails():
    print("band_table: thresholds whose built-in offset helps the bit")
    with pytest.raises(band_table.TableError, match="threshold for 1s"):
        band_table.thresholds({"offset_mv": 0.0, "offset_one_mv": -60.0,
                               "offset_zero_mv": -64.0}, "model")
    with pytest.raises(band_table.TableError, match="threshold for 0s"):
        band_table.thresholds({"offset_mv": 0.0, "offset_one_mv": 60.0,
                               "offset_zero_mv": 64.0}, "model")


@pytest.mark.parametrize("swap", [False, True])
def test_failing_read_of_either_value(tmp_path, capsys, swap):
    print(f"band_table: code 4 fails on one value only, swapped {swap}")
    # 1s: 50 is 10 under 60; 0s: 54 is 10 under 64, and 100 is 40 and 36 over
    codes = dict(CLEAN)
    codes[4] = (100, 54) if swap else (50, 100)
    codes[5] = (200, 200)
    write_model(tmp_path, "ss")
    write_band(tmp_path, "ss", codes)
    status, out, _ = run(tmp_path, capsys, "--corner", "ss")
    assert status == 1
    expected_below = "10.0 (0s)" if swap else "10.0 (1s)"
    assert row(out, "ss")[4:] == ["4", "6", expected_below, "136.0 (0s)", "no"]


@pytest.mark.parametrize("swap", [False, True])
def test_margin_above_takes_the_worse_read(tmp_path, capsys, swap):
    print(f"band_table: code 4's two reads clear by 30 and 22 mV, swapped {swap}")
    codes = dict(CLEAN)
    codes[4] = (82, 94) if swap else (90, 86)
    write_model(tmp_path, "ff")
    write_band(tmp_path, "ff", codes)
    status, out, _ = run(tmp_path, capsys, "--corner", "ff")
    assert status == 0
    assert row(out, "ff")[7] == ("22.0 (1s)" if swap else "22.0 (0s)")


def test_search_stops_at_the_first_failing_code(tmp_path, capsys):
    print("band_table: code 5 fails, code 4 passes again")
    codes = dict(CLEAN)
    codes[5] = (30, 200)
    write_model(tmp_path, "sf")
    write_band(tmp_path, "sf", codes)
    status, out, _ = run(tmp_path, capsys, "--corner", "sf")
    assert status == 0
    assert row(out, "sf")[4:] == ["5", "7", "30.0 (1s)", "190.0 (1s)", "yes"]


def test_read_on_the_band_edge_misses(tmp_path, capsys):
    print("band_table: code 4 clears by 19.9 mV")
    codes = dict(CLEAN)
    codes[4] = (95, 83.9)
    write_model(tmp_path, "fs")
    write_band(tmp_path, "fs", codes)
    status, out, err = run(tmp_path, capsys, "--corner", "fs")
    assert status == 1 and "missed at fs" in err
    assert row(out, "fs")[7:] == ["19.9 (0s)", "no"]


def test_every_code_passing_has_no_failing_code(tmp_path, capsys):
    print("band_table: code 0 passes")
    write_model(tmp_path, "tt")
    write_band(tmp_path, "tt", {code: (100 + code, 100 + code) for code in range(8)})
    status, out, _ = run(tmp_path, capsys, "--corner", "tt")
    assert status == 1
    assert row(out, "tt")[4:] == ["none", "0", "-", "-", "no"]


def test_code_seven_failing_has_no_code_above(tmp_path, capsys):
    print("band_table: code 7 fails")
    codes = dict(CLEAN)
    codes[7] = (10, 310)
    write_model(tmp_path, "tt")
    write_band(tmp_path, "tt", codes)
    status, out, _ = run(tmp_path, capsys, "--corner", "tt")
    assert status == 1
    assert row(out, "tt")[4:] == ["7", "7", "50.0 (1s)", "-", "no"]


def test_reported_code_keeps_at_most_seven():
    print("band_table: guard step at the top codes")
    assert [band_table.reported_code(code) for code in (None, 0, 2, 5, 6, 7)] == [0, 2, 4, 7, 7, 7]


def test_corners_are_printed_in_the_order_asked(tmp_path, capsys):
    print("band_table: five corners, each with its own thresholds")
    for number, corner in enumerate(band_table.CORNERS):
        write_model(tmp_path, corner, one=OFFSET_ONE + number, zero=OFFSET_ZERO - number)
        write_band(tmp_path, corner)
    status, out, _ = run(tmp_path, capsys)
    rows = [line.split("|")[1].strip() for line in out.splitlines() if line.startswith("| ")]
    assert rows[1:6] == list(band_table.CORNERS)
    assert row(out, "fs")[2:4] == ["64.0", "68.0"]
    # Code 4's 0 read clears 68 mV by 22 at fs, the narrowest of the five
    assert row(out, "fs")[7:] == ["22.0 (0s)", "yes"]
    assert status == 0


def test_model_folder_apart_from_the_band_folder(tmp_path, capsys):
    print("band_table: thresholds from another run folder")
    write_model(tmp_path / "model", "tt", one=55.0)
    write_band(tmp_path / "band", "tt")
    status = band_table.main([str(tmp_path / "band"), "--model", str(tmp_path / "model"),
                              "--corner", "tt"])
    assert status == 0
    assert row(capsys.readouterr().out, "tt")[2] == "55.0"


def test_missing_corner_fails(tmp_path, capsys):
    print("band_table: no ss run")
    write_model(tmp_path, "tt")
    write_band(tmp_path, "tt")
    status, out, err = run(tmp_path, capsys, "--corner", "tt,ss")
    assert status == 2 and "| Corner" not in out and "missing file" in err


def test_missing_model_run_fails(tmp_path, capsys):
    print("band_table: no model run at tt")
    write_band(tmp_path, "tt")
    status, _, err = run(tmp_path, capsys, "--corner", "tt")
    assert status == 2 and "model" in err


@pytest.mark.parametrize("name", ["dv0_code2_mv", "dv1_code7_mv", "dv_code0_mv"])
def test_missing_band_figure_fails(tmp_path, capsys, name):
    print(f"band_table: no {name}")
    write_model(tmp_path, "tt")
    write_band(tmp_path, "tt", skip=(name,))
    status, _, err = run(tmp_path, capsys, "--corner", "tt")
    assert status == 2 and f"no figure {name}" in err


@pytest.mark.parametrize("name", ["offset_one_mv", "offset_zero_mv", "offset_mv"])
def test_missing_threshold_fails(tmp_path, capsys, name):
    print(f"band_table: no {name}")
    write_model(tmp_path, "tt")
    path = tmp_path / "spec" / "model" / "tt" / "command.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(f"{name} =")))
    write_band(tmp_path, "tt")
    status, _, err = run(tmp_path, capsys, "--corner", "tt")
    assert status == 2 and f"no figure {name}" in err


def test_figure_printed_twice_fails(tmp_path, capsys):
    print("band_table: offset_one_mv printed twice")
    write_model(tmp_path, "tt", extra="offset_one_mv = 61\n")
    write_band(tmp_path, "tt")
    status, _, err = run(tmp_path, capsys, "--corner", "tt")
    assert status == 2 and "printed twice" in err


def test_garbled_figure_fails(tmp_path, capsys):
    print("band_table: dv1_code3_mv is not a number")
    write_model(tmp_path, "tt")
    write_band(tmp_path, "tt", skip=("dv1_code3_mv",), extra="dv1_code3_mv = lots\n")
    status, _, err = run(tmp_path, capsys, "--corner", "tt")
    assert status == 2 and "no figure dv1_code3_mv" in err


def test_inconsistent_worst_fails(tmp_path, capsys):
    print("band_table: dv_code5_mv is not the smaller of dv1 and dv0")
    write_model(tmp_path, "tt")
    write_band(tmp_path, "tt", skip=("dv_code5_mv",), extra="dv_code5_mv = 200\n")
    status, _, err = run(tmp_path, capsys, "--corner", "tt")
    assert status == 2 and "dv_code5_mv" in err


def test_no_corner_fails(tmp_path, capsys):
    print("band_table: empty corner list")
    status, _, err = run(tmp_path, capsys, "--corner", ",")
    assert status == 2 and "no corner" in err
