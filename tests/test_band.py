"""Known-answer tests of the band bench's figures."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
import stimulus  # noqa: E402
from test_measure import write  # noqa: E402

VDD = 1.8
STEP = 10e-12
SAE_EDGE = 100e-12
# Rate at which the data lines part after the clock edge, V/s
RATE = 0.5e9


def sae_delay(code):
    # sae's half swing after the start of the clock's rise, on the 10 ps grid
    return (300 + 50 * code) * 1e-12


def ramp(t, start, v0, v1, edge=100e-12):
    return v0 + (v1 - v0) * np.clip((t - start) / edge, 0.0, 1.0)


def waves(cycles, rates=None, silent=()):
    """Pins and data lines of a run in which each read's lines part at a constant rate
    from the start of the clock's rise until it falls. rates maps (period, slice) to a
    rate other than RATE, negative for a read that resolves the wrong way. sae stays
    low in the periods listed in silent."""
    rates = rates or {}
    t = np.arange(0, len(cycles) * cycles.period_ns * 1e-9 + STEP / 2, STEP)
    clk = np.zeros_like(t)
    sae = np.zeros_like(t)
    lines = {f"v(xmem.xs{bit}.{side})": np.full_like(t, VDD)
             for bit in range(8) for side in ("dl", "dlb")}
    for k, cycle in enumerate(cycles):
        rise, end = measure.period_window(cycles, k)
        high = (t >= rise) & (t < end - cycles.period_ns * 0.5e-9)
        clk = np.where(high, ramp(t, rise, 0, VDD), clk)
        if cycle.kind != "read":
            continue
        if k not in silent:
            start = rise + sae_delay(cycle.trim) - SAE_EDGE / 2
            sae = np.where(high, ramp(t, start, 0, VDD, SAE_EDGE), sae)
        for bit in range(8):
            swing = np.where(high, rates.get((k, bit), RATE) * (t - rise), 0.0)
            falling = "dlb" if (cycle.data >> bit) & 1 else "dl"
            lines[f"v(xmem.xs{bit}.{falling})"] = lines[f"v(xmem.xs{bit}.{falling})"] - swing
    return {"time": t, "v(clk)": clk, "v(vdd)": np.full_like(t, VDD), "v(xmem.sae)": sae,
            **lines}



def period_of(cycles, code, word):
    for k, cycle in enumerate(cycles):
        if cycle.kind == "read" and cycle.trim == code and cycle.word == word:
            return k
    raise AssertionError(f"no read of word {word} at code {code}")


def nominal_mv(code, rate=RATE):
    return rate * sae_delay(code) * 1e3


def test_clean_run_known_answer(tmp_path):
    print("band: every read parts its lines at 0.5 V/ns")
    cycles = stimulus.band_sequence()
    write(tmp_path / "band.dat", waves(cycles))
    figures = measure.measure("band", tmp_path)
    assert len(figures) == 32
    for code in range(8):
        # 0.5 V/ns for 0.30 to 0.65 ns gives 150 to 325 mV
        for name in (f"dv_code{code}_mv", f"dv1_code{code}_mv", f"dv0_code{code}_mv"):
            assert figures[name] == pytest.approx(nominal_mv(code), abs=0.05)
        # The clock's half swing comes 50 ps into its rise
        assert figures[f"t_sae{code}_ns"] == pytest.approx(sae_delay(code) * 1e9 - 0.05, abs=1e-4)
    assert figures["dv_code4_mv"] == pytest.approx(250.0, abs=0.05)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_read_of_each_value_in_either_order(tmp_path, swap):
    print(f"band: two weak 1 reads and two weak 0 reads at code 3, swapped {swap}")
    cycles = stimulus.band_sequence()
    # Weak slices in both 1 reads (words 24 and 31) and both 0 reads (words 25 and 30)
    ones = [(period_of(cycles, 3, 24), 5), (period_of(cycles, 3, 31), 2)]
    zeros = [(period_of(cycles, 3, 25), 0), (period_of(cycles, 3, 30), 7)]
    one_rates, zero_rates = [0.30e9, 0.40e9], [0.35e9, 0.45e9]
    if swap:
        one_rates.reverse()
        zero_rates.reverse()
    rates = dict(zip(ones, one_rates)) | dict(zip(zeros, zero_rates))
    write(tmp_path / "band.dat", waves(cycles, rates))
    figures = measure.measure("band", tmp_path)
    assert figures["dv1_code3_mv"] == pytest.approx(nominal_mv(3, 0.30e9), abs=0.05)
    assert figures["dv0_code3_mv"] == pytest.approx(nominal_mv(3, 0.35e9), abs=0.05)
    assert figures["dv_code3_mv"] == pytest.approx(nominal_mv(3, 0.30e9), abs=0.05)
    # The other codes keep their nominal differential
    assert figures["dv_code2_mv"] == pytest.approx(nominal_mv(2), abs=0.05)
    assert figures["dv_code4_mv"] == pytest.approx(nominal_mv(4), abs=0.05)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_value_sets_the_code_in_either_order(tmp_path, swap):
    print(f"band: a weak 1 read against a weaker 0 read at code 5, swapped {swap}")
    cycles = stimulus.band_sequence()
    weak = {(period_of(cycles, 5, 31), 4): 0.20e9, (period_of(cycles, 5, 30), 4): 0.25e9}
    if swap:
        weak = {(period_of(cycles, 5, 31), 4): 0.25e9, (period_of(cycles, 5, 30), 4): 0.20e9}
    write(tmp_path / "band.dat", waves(cycles, weak))
    figures = measure.measure("band", tmp_path)
    worst = min(figures["dv1_code5_mv"], figures["dv0_code5_mv"])
    assert figures["dv_code5_mv"] == worst
    assert worst == pytest.approx(nominal_mv(5, 0.20e9), abs=0.05)
    polarity = "dv0" if swap else "dv1"
    assert figures[f"{polarity}_code5_mv"] == pytest.approx(nominal_mv(5, 0.20e9), abs=0.05)


@pytest.mark.parametrize("word", [24, 25])
def test_wrong_read_goes_negative(tmp_path, word):
    print(f"band: slice 6 resolves word {word} the wrong way at code 1")
    cycles = stimulus.band_sequence()
    write(tmp_path / "band.dat", waves(cycles, {(period_of(cycles, 1, word), 6): -0.2e9}))
    figures = measure.measure("band", tmp_path)
    polarity = "dv1" if word == 24 else "dv0"
    assert figures[f"{polarity}_code1_mv"] == pytest.approx(-nominal_mv(1, 0.2e9), abs=0.05)
    assert figures["dv_code1_mv"] == figures[f"{polarity}_code1_mv"]


def test_code_read_three_times_fails():
    print("band: a sequence that drops one read of code 2")
    cycles = stimulus.band_sequence()
    dropped = stimulus.Sequence([c for k, c in enumerate(cycles)
                                 if k != period_of(cycles, 2, 30)])
    with pytest.raises(measure.MeasureError, match="code 2 is read 3 times"):
        measure.band_figures(waves(dropped), dropped)


def test_code_read_five_times_fails():
    print("band: a sequence with a fifth read of code 6")
    cycles = list(stimulus.band_sequence())
    cycles.insert(period_of(stimulus.band_sequence(), 5, 24),
                  stimulus.Cycle("read", 24, 0xFF, trim=6))
    extra = stimulus.Sequence(cycles)
    with pytest.raises(measure.MeasureError, match="code 6 is read 5 times"):
        measure.band_figures(waves(extra), extra)


def test_missing_code_fails():
    print("band: a sequence that skips code 0")
    cycles = stimulus.Sequence([c for c in stimulus.band_sequence()
                                if c.kind != "read" or c.trim != 0])
    with pytest.raises(measure.MeasureError, match="codes read"):
        measure.band_figures(waves(cycles), cycles)


def test_missing_column_fails():
    print("band: code 4 reads column 0 only")
    cycles = stimulus.band_sequence()
    for k in (period_of(cycles, 4, 25), period_of(cycles, 4, 31)):
        cycles[k] = stimulus.Cycle("read", cycles[k].word - 1, cycles[k].data ^ 0xFF, trim=4)
    with pytest.raises(measure.MeasureError, match="code 4 reads column 0 only"):
        measure.band_figures(waves(cycles), cycles)


def test_missing_data_value_fails():
    print("band: code 7 reads no 0")
    cycles = stimulus.band_sequence()
    for k in (period_of(cycles, 7, 25), period_of(cycles, 7, 30)):
        cycles[k] = stimulus.Cycle("read", cycles[k].word, 0xFF, trim=7)
    with pytest.raises(measure.MeasureError, match="no read of a 0"):
        measure.band_figures(waves(cycles), cycles)


def test_margin_high_fails():
    print("band: one read with margin high")
    cycles = stimulus.band_sequence()
    k = period_of(cycles, 3, 25)
    cycles[k] = stimulus.Cycle("read", 25, 0x00, trim=3, margin=1)
    with pytest.raises(measure.MeasureError, match="margin high"):
        measure.band_figures(waves(cycles), cycles)


def test_sae_that_never_rises_fails(tmp_path):
    print("band: sae stays low in one read of code 0")
    cycles = stimulus.band_sequence()
    write(tmp_path / "band.dat", waves(cycles, silent={period_of(cycles, 0, 31)}))
    with pytest.raises(measure.MeasureError, match="no rise of sae"):
        measure.measure("band", tmp_path)


@pytest.mark.parametrize("name", ["v(xmem.xs3.dlb)", "v(xmem.sae)", "v(clk)"])
def test_missing_waveform_fails(tmp_path, name):
    print(f"band: run without {name}")
    columns = waves(stimulus.band_sequence())
    del columns[name]
    write(tmp_path / "band.dat", columns)
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.measure("band", tmp_path)


def test_missing_file_fails(tmp_path):
    print("band: no band.dat")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.measure("band", tmp_path)


@pytest.mark.parametrize("text", ["", "time v(clk)\n0 0\n", "time v(clk)\n0 0\n1e-9 x\n",
                                  "time v(clk)\n0 0\n1e-9 nan\n"])
def test_garbled_file_fails(tmp_path, text):
    print("band: garbled band.dat")
    (tmp_path / "band.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.measure("band", tmp_path)


def test_run_cut_short_fails(tmp_path):
    print("band: run that ends inside the code-0 reads")
    cycles = stimulus.band_sequence()
    columns = waves(cycles)
    keep = columns["time"] < (len(cycles) - 2) * cycles.period_ns * 1e-9
    write(tmp_path / "band.dat", {name: wave[keep] for name, wave in columns.items()})
    with pytest.raises(measure.MeasureError):
        measure.measure("band", tmp_path)
