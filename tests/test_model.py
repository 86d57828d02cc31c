"""Known-answer tests of the model bench's measurements and of the model."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8


def pulse(t, start, charge, samples=20):
    """A current pulse on the samples after start that carries charge under
    linear interpolation."""
    step = t[1] - t[0]
    first = int(round((start - t[0]) / step)) + 1
    values = np.zeros_like(t)
    values[first:first + samples] = charge / (samples * step)
    return values


# Capacitances by charge

def cap_data(neighbours, c_total=14e-15, c_open=40e-15, pins=None, leak=2e-9):
    """Source currents of the capacitance deck with known charges on a 10 ps grid."""
    pins = pins or {pin: (k + 1) * 1e-15 for k, pin in enumerate(model.PINS)}
    stop = model.cap_schedule()[-1][2] + model.SLOT_NS
    t = np.arange(0, stop * 1e-9, 10e-12)
    current = {name: np.full_like(t, leak) for name in (*model.LINES, *model.PINS)}
    for source, kind, time in model.cap_schedule():
        edge = time * 1e-9
        if source == "bl0" and kind == "closed":
            current["bl0"] += pulse(t, edge, c_total * model.CAP_STEP_V)
            for name, value in neighbours.items():
                current[name] += pulse(t, edge, -value * model.CAP_STEP_V)
        elif source == "bl0" and kind == "open":
            current["bl0"] += pulse(t, edge, c_open * model.CAP_STEP_V)
        elif source != "bl0":
            rising = (source in model.IDLE_HIGH) != (kind == "leave")
            charge = pins[source] * VDD
            current[source] += pulse(t, edge, -charge if rising else charge)
    data = {"time": t}
    data.update({f"i(v_{name})": value for name, value in current.items()})
    return data


NEIGHBOURS = {"flank_l": 0.9e-15, "blb0": 0.6e-15, "blb1": 0.1e-15, "bl1": 0.05e-15,
              "flank_r": 0.02e-15}


def test_charge_of_a_known_pulse():
    t = np.arange(0, 10e-9, 10e-12)
    i = 1e-6 + pulse(t, 5e-9, 3e-15)
    assert model.step_charge(t, i, 5e-9) == pytest.approx(3e-15, rel=1e-3)


def test_charge_window_outside_the_run_fails():
    t = np.arange(0, 4e-9, 10e-12)
    with pytest.raises(MeasureError):
        model.step_charge(t, np.zeros_like(t), 3.5e-9)


def test_capacitances_from_charge():
    figures = model.cap_figures(cap_data(NEIGHBOURS), VDD)
    assert figures["c_total_ff"] == pytest.approx(14.0, rel=1e-3)
    assert figures["c_bl_ff"] == pytest.approx(14.0 - 1.67, rel=1e-3)
    assert figures["c_blbl_ff"] == pytest.approx(0.9, rel=1e-3)
    assert figures["c_sa_ff"] == pytest.approx(26.0, rel=1e-3)
    for k, pin in enumerate(model.PINS):
        assert figures[f"c_pin_{pin}_ff"] == pytest.approx(k + 1, rel=1e-3)


def test_larger_neighbour_in_both_orders():
    swapped = dict(NEIGHBOURS, flank_l=0.6e-15, blb0=0.9e-15)
    assert model.cap_figures(cap_data(swapped), VDD)["c_blbl_ff"] == pytest.approx(0.9, rel=1e-3)
    assert model.cap_figures(cap_data(NEIGHBOURS), VDD)["c_blbl_ff"] == pytest.approx(0.9, rel=1e-3)


def test_pin_charge_of_the_wrong_sign_fails():
    pins = {pin: 1e-15 for pin in model.PINS}
    pins["sae"] = -1e-15
    with pytest.raises(MeasureError):
        model.cap_figures(cap_data(NEIGHBOURS, pins=pins), VDD)


def test_missing_source_fails():
    data = cap_data(NEIGHBOURS)
    del data["i(v_wen)"]
    with pytest.raises(MeasureError):
        model.cap_figures(data, VDD)


# Cell read resistance

def rcell_data(current, stored=0.05):
    t = np.arange(0, (model.RCELL_SAMPLE_NS + 0.5) * 1e-9, 10e-12)
    read = t >= model.RCELL_READ_NS * 1e-9
    return {"time": t,
            "v(bl0)": np.where(read, 1.79, VDD),
            "i(v_bl0)": np.where(read, -1e-9 - current, -1e-9),
            "v(xslice.xcell0_15_q)": np.full_like(t, stored)}


def test_cell_resistance_from_current():
    assert model.rcell_figures(rcell_data(100e-6), VDD)["r_cell_static_kohm"] == \
        pytest.approx(17.9, rel=1e-6)


def test_cell_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        model.rcell_figures(rcell_data(-100e-6), VDD)


def test_cell_that_holds_a_one_fails():
    with pytest.raises(MeasureError):
        model.rcell_figures(rcell_data(100e-6, stored=1.7), VDD)


# Read discharge on the data lines

def discharge_data(r_kohm, c_ff, wl_half_ns=12.3, stored=0.05, sign=1.0):
    """The word line crossing half swing at wl_half_ns and dl falling as an RC
    discharge from then on."""
    t = np.arange(0, model.DISCHARGE_STOP_NS * 1e-9, 2e-12)
    start = wl_half_ns * 1e-9
    tau = r_kohm * 1e3 * c_ff * 1e-15
    fall = VDD * (1.0 - np.exp(-np.clip(t - start, 0.0, None) / tau))
    return {"time": t,
            "v(wl15)": ramp(t, start - 0.2e-9, 0.0, VDD, 0.4e-9),
            "v(xslice.dl)": VDD - (fall if sign > 0 else 0.0 * fall),
            "v(xslice.dlb)": VDD - (0.0 * fall if sign > 0 else fall),
            "v(xslice.xcell0_15_q)": np.full_like(t, stored)}


def test_discharge_resistance_known_answer():
    figures = model.discharge_figures(discharge_data(30.0, 48.0), VDD, 48.0)
    assert figures["r_cell_kohm"] == pytest.approx(30.0, rel=0.01)


def test_discharge_resistance_scales_with_the_line():
    slow = model.discharge_figures(discharge_data(60.0, 48.0), VDD, 48.0)["r_cell_kohm"]
    fast = model.discharge_figures(discharge_data(15.0, 48.0), VDD, 48.0)["r_cell_kohm"]
    assert slow == pytest.approx(60.0, rel=0.01)
    assert fast == pytest.approx(15.0, rel=0.01)


def test_discharge_of_the_wrong_line_fails():
    with pytest.raises(MeasureError):
        model.discharge_figures(discharge_data(30.0, 48.0, sign=-1.0), VDD, 48.0)


def test_discharge_of_a_cell_holding_one_fails():
    with pytest.raises(MeasureError):
        model.discharge_figures(discharge_data(30.0, 48.0, stored=1.7), VDD, 48.0)


def test_discharge_with_no_word_line_fails():
    data = discharge_data(30.0, 48.0)
    data["v(wl15)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        model.discharge_figures(data, VDD, 48.0)


# Thresholds by bisection

def bisection_steps(threshold):
    low, high = -model.BISECTION_SPAN_V, model.BISECTION_SPAN_V
    steps = []
    for _ in range(model.BISECTION_STEPS):
        middle = (low + high) / 2
        q = VDD if middle > threshold else 0.0
        steps.append((middle, q, VDD))
        if q > VDD / 2:
            high = middle
        else:
            low = middle
    return steps


@pytest.mark.parametrize("threshold", [-0.0731, -0.0023, 0.0612])
def test_bisection_finds_the_threshold(threshold):
    found = model.bisection_threshold(bisection_steps(threshold))
    assert found == pytest.approx(1000 * threshold, abs=0.8)


def test_bisection_with_rounded_steps():
    steps = [(float(f"{dv:.6g}"), q, supply) for dv, q, supply in bisection_steps(-0.1017)]
    assert model.bisection_threshold(steps) == pytest.approx(-101.7, abs=0.8)


def test_bisection_off_its_interval_fails():
    steps = bisection_steps(0.03)
    steps[3] = (steps[3][0] + 0.001, *steps[3][1:])
    with pytest.raises(MeasureError):
        model.bisection_threshold(steps)


def test_bisection_at_the_end_of_the_span_fails():
    with pytest.raises(MeasureError):
        model.bisection_threshold(bisection_steps(0.5))


# A margin that opposes the bit: equal lines read 0 against a 1 and 1 against a 0
SIGN_LINES = [f"sign one 0.0012 {VDD}", f"sign zero {VDD - 0.001} {VDD}"]


def threshold_log(values=(("low", -0.002), ("one", 0.065), ("zero", -0.07)), signs=SIGN_LINES):
    lines = ["noise"]
    for name, value in values:
        lines += [f"bisection {name} {dv!r} {q!r} {supply!r}" for dv, q, supply in bisection_steps(value)]
    return "\n".join(lines + list(signs))


def test_threshold_lines_are_parsed():
    figures = model.threshold_figures(threshold_log())
    assert figures["offset_mv"] == pytest.approx(-2, abs=0.8)
    assert figures["offset_one_mv"] == pytest.approx(65, abs=0.8)
    assert figures["offset_zero_mv"] == pytest.approx(-70, abs=0.8)


def test_garbled_threshold_line_fails():
    lines = [f"bisection low {dv!r} {q!r} {s!r}" for dv, q, s in bisection_steps(0.0)]
    lines[2] = "bisection low 0.1 nan-ish 1.8"
    with pytest.raises(MeasureError):
        model.threshold_figures("\n".join(lines + SIGN_LINES))


def test_missing_case_fails():
    lines = [f"bisection low {dv!r} {q!r} {s!r}" for dv, q, s in bisection_steps(0.0)]
    with pytest.raises(MeasureError):
        model.threshold_figures("\n".join(lines + SIGN_LINES))


# Sign of the margin legs

def test_sign_known_answer_passes():
    figures = model.threshold_figures(threshold_log())
    assert figures["offset_one_mv"] > figures["offset_mv"] > figures["offset_zero_mv"]


def test_swapped_sign_fails():
    swapped = [f"sign one {VDD - 0.001} {VDD}", f"sign zero 0.0012 {VDD}"]
    with pytest.raises(MeasureError, match="opposing"):
        model.threshold_figures(threshold_log(signs=swapped))


def test_one_swapped_case_fails():
    swapped = [f"sign one {VDD - 0.001} {VDD}", f"sign zero {VDD - 0.001} {VDD}"]
    with pytest.raises(MeasureError, match="din = 1"):
        model.threshold_figures(threshold_log(signs=swapped))


@pytest.mark.parametrize("signs", [SIGN_LINES[:1], SIGN_LINES[1:], []])
def test_missing_sign_line_fails(signs):
    with pytest.raises(MeasureError, match="no sign line"):
        model.threshold_figures(threshold_log(signs=signs))


@pytest.mark.parametrize("line", ["sign one 0.0x12 1.8", "sign one 0.001", "sign both 0.001 1.8",
                                  "sign one nan 1.8", f"sign one {VDD / 2} {VDD}"])
def test_garbled_sign_line_fails(line):
    with pytest.raises(MeasureError):
        model.threshold_figures(threshold_log(signs=[line, SIGN_LINES[1]]))


def test_repeated_sign_line_fails():
    with pytest.raises(MeasureError, match="twice"):
        model.threshold_figures(threshold_log(signs=SIGN_LINES + SIGN_LINES[:1]))


def test_thresholds_against_the_model_sign_fail():
    values = (("low", -0.002), ("one", -0.065), ("zero", 0.07))
    with pytest.raises(MeasureError, match="out of order"):
        model.threshold_figures(threshold_log(values=values))


def test_threshold_deck_reads_both_sign_cases():
    text = model.threshold_deck()
    for name, din, _ in model.SIGN_CASES:
        assert f'echo "sign {name} $&q_end $&supply"' in text
    assert text.count("alterparam dv = 0") == len(model.SIGN_CASES)


# Resolve and output delays

def ramp(t, start, v0, v1, edge=50e-12):
    return v0 + (v1 - v0) * np.clip((t - start) / edge, 0.0, 1.0)


def resolve_data(tau, out, offset_mv, slow_edge_ps=0.0, slow_rise=True):
    """sae at 3.5 ns into each read and q from the resolve law, one edge made slower."""
    t = np.arange(0, len(model.resolve_reads()) * model.RESOLVE_PERIOD_NS * 1e-9, 5e-12)
    sae = np.zeros_like(t)
    q = np.zeros_like(t)
    level = 0.0
    for k, dv in enumerate(model.resolve_reads()):
        t0 = k * model.RESOLVE_PERIOD_NS * 1e-9
        fire = t0 + 3.5e-9
        sae = np.where(t >= t0, ramp(t, fire - 25e-12, 0, VDD) - ramp(t, fire + 4e-9, 0, VDD), sae)
        delay = tau * math.log(500 * VDD / abs(1000 * dv - offset_mv)) + out
        if (dv > 0) == slow_rise:
            delay += slow_edge_ps * 1e-3
        new = VDD if dv > 0 else 0.0
        q = np.where(t >= t0, ramp(t, fire + delay * 1e-9 - 25e-12, level, new), q)
        level = new
    return {"time": t, "v(sae)": sae, "v(q)": q}


@pytest.mark.parametrize("slow_rise", [True, False])
def test_resolve_fit_takes_the_slower_edge(slow_rise):
    delays = model.resolve_delays(resolve_data(0.05, 0.3, -2.0, 30.0, slow_rise), VDD)
    assert sorted(delays) == [0.1, 0.4]
    fit = model.fit_resolve(delays, VDD, -2.0)

    # The slower edge's law is the plain law, 30 ps later, with its own |dv - threshold|
    assert fit["tau_resolve_ns"] == pytest.approx(0.05, rel=0.02)
    assert fit["t_out_ns"] == pytest.approx(0.33, abs=0.003)


def test_resolve_delay_of_a_known_read():
    delays = model.resolve_delays(resolve_data(0.05, 0.3, 0.0), VDD)
    expected = 0.05 * math.log(900 / 400) + 0.3
    for _, delay in delays[0.4]:
        assert delay * 1e9 == pytest.approx(expected, abs=0.002)


def test_q_that_never_moves_fails():
    data = resolve_data(0.05, 0.3, 0.0)
    data["v(q)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        model.resolve_delays(data, VDD)


def test_fit_that_slows_with_more_signal_fails():
    delays = {0.1: [(0.1, 0.30e-9)], 0.4: [(0.4, 0.40e-9)]}
    with pytest.raises(MeasureError):
        model.fit_resolve(delays, VDD, 0.0)


def test_fit_needs_two_differentials():
    with pytest.raises(MeasureError):
        model.fit_resolve({0.1: [(0.1, 0.4e-9)]}, VDD, 0.0)


# Front end

def frontend_data(t50, times):
    cycles = model.frontend_sequence()
    t = np.arange(0, len(cycles) * cycles.period_ns * 1e-9, 5e-12)
    clk = np.zeros_like(t)
    sae = np.zeros_like(t)
    wl = np.zeros_like(t)
    for k, cycle in enumerate(cycles):
        rise, end = measure.period_window(cycles, k)
        window = (t >= rise - 1e-9) & (t < end - 1e-9)
        clk = np.where(window, ramp(t, rise - 50e-12, 0, VDD, 100e-12), clk)
        if cycle.kind == "read":
            sae = np.where(window, ramp(t, rise + times[cycle.trim] * 1e-9 - 25e-12, 0, VDD), sae)
        if cycle.kind != "idle":
            wl = np.where(window, ramp(t, rise + t50 * 1e-9 - 25e-12, 0, VDD), wl)
    return {"time": t, "v(clk)": clk, "v(vdd)": np.full_like(t, VDD), "v(sae)": sae, "v(wl15)": wl}, cycles


def test_frontend_times_by_code():
    times = {code: 0.40 + 0.08 * code for code in range(8)}
    data, cycles = frontend_data(0.49, times)
    figures = model.frontend_figures(data, cycles, VDD)
    assert figures["t50_ns"] == pytest.approx(0.49, abs=0.002)
    for code in range(8):
        assert figures[f"t_sae{code}_ns"] == pytest.approx(times[code], abs=0.002)


def test_frontend_word_line_rise():
    times = {code: 0.40 + 0.08 * code for code in range(8)}
    data, cycles = frontend_data(0.49, times)
    # The synthetic word line ramps over 50 ps, so 10 to 90 % takes 40 ps
    assert model.frontend_figures(data, cycles, VDD)["wl_rise_ns"] == pytest.approx(0.040, abs=0.002)


def test_frontend_codes_are_not_swapped():
    times = {code: 0.40 + 0.08 * code for code in range(8)}
    times[3], times[5] = times[5], times[3]
    data, cycles = frontend_data(0.49, times)
    figures = model.frontend_figures(data, cycles, VDD)
    assert figures["t_sae3_ns"] > figures["t_sae5_ns"]


def test_frontend_with_no_word_line_fails():
    data, cycles = frontend_data(0.49, {code: 0.5 for code in range(8)})
    data["v(wl15)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        model.frontend_figures(data, cycles, VDD)


def test_frontend_word_line_from_the_write():
    times = {code: 0.40 + 0.08 * code for code in range(8)}
    data, cycles = frontend_data(0.49, times)
    # A read's word line cut short by kill must not move t50, taken from the write
    for k, cycle in enumerate(cycles):
        if cycle.kind == "read":
            rise, end = measure.period_window(cycles, k)
            window = (data["time"] >= rise) & (data["time"] < end - 1e-9)
            data["v(wl15)"] = np.where(window, 0.0, data["v(wl15)"])
    assert model.frontend_figures(data, cycles, VDD)["t50_ns"] == pytest.approx(0.49, abs=0.002)


def test_frontend_with_no_write_fails():
    data, cycles = frontend_data(0.49, {code: 0.5 for code in range(8)})
    cycles[1] = stimulus.Cycle("idle")
    with pytest.raises(MeasureError):
        model.frontend_figures(data, cycles, VDD)


def test_frontend_loads():
    pins = {pin: 1.0 + k for k, pin in enumerate(model.PINS)}
    loads = model.frontend_loads(pins, {"sae": 6.0, "pre_b": 6.0})
    assert loads["wl0"] == loads["wl15"] == 8 * pins["wl15"]
    assert loads["sae"] == 8 * pins["sae"] + 6.0
    assert loads["sel1_b"] == 8 * pins["sel1_b"]
    assert loads["din7"] == pins["din"]


def test_wire_loads_of_the_macro():
    assert model.wire_loads()["sae"] > 0


def test_wire_loads_missing_fails(tmp_path):
    path = tmp_path / "macro.sp"
    path.write_text("* no wires\n")
    with pytest.raises(model.BenchError):
        model.wire_loads(str(path))


# Access error and the benches' output

def test_access_error_in_both_directions():
    assert model.access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.access_error_pct(1.0, 2.0) == pytest.approx(50.0)


def test_access_error_of_no_access_fails():
    with pytest.raises(MeasureError):
        model.access_error_pct(1.0, 0.0)


def test_results_are_parsed():
    text = "param X 1\nresult errors 3\nresult reads 160\n"
    assert model.bench_results(text, ("errors", "reads")) == {"errors": 3.0, "reads": 160.0}


@pytest.mark.parametrize("text", ["result reads 160\n", "result errors three\nresult reads 1\n",
                                  "result errors 1\nresult errors 2\nresult reads 1\n",
                                  "result errors 1 2\nresult reads 1\n"])
def test_missing_or_garbled_results_fail(text):
    with pytest.raises(MeasureError):
        model.bench_results(text, ("errors", "reads"))


def test_parameter_that_did_not_arrive_fails():
    with pytest.raises(MeasureError):
        model.check_echo("param T50_NS 0.6\n", {"T50_NS": 0.5})
    with pytest.raises(MeasureError):
        model.check_echo("", {"T50_NS": 0.5})


# Runs that cannot give a figure

def test_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.run_spice(str(tmp_path), "broken", "broken deck\nr1 a\n.control\ntran 1n 10n\n.endc\n.end\n")


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main(["march"]) == 1


# The model itself in Icarus

PARAMETERS = {
    "VDD_V": 1.8, "R_CELL_KOHM": 30.0, "C_BL_FF": 13.0, "C_BLBL_FF": 0.9, "C_SA_FF": 15.0,
    "T50_NS": 0.60, "OFFSET_MV": 0.0, "OFFSET_ONE_MV": 60.0, "OFFSET_ZERO_MV": -60.0,
    "TAU_RESOLVE_NS": 0.05, "T_OUT_NS": 0.30,
    "T_SAE0_NS": 0.50, "T_SAE1_NS": 0.62, "T_SAE2_NS": 0.64, "T_SAE3_NS": 0.66,
    "T_SAE4_NS": 0.74, "T_SAE5_NS": 0.80, "T_SAE6_NS": 0.86, "T_SAE7_NS": 0.92,
}


def usable_mv(t_sae):
    t1 = 30.0 * (13.0 + 15.0) / 1000
    t2 = 30.0 * (2 * 0.9 + 13.0 + 15.0) / 1000
    peak = t1 * t2 / (t2 - t1) * math.log(t2 / t1)
    vmax = 0.5 * (math.exp(-peak / t2) - math.exp(-peak / t1))
    return 1800 * (1 - math.exp(-(t_sae - 0.60) / t1)) - 1800 * vmax


def access_run(tmp_path, code, margin=0, stress=1):
    parameters = dict(PARAMETERS, TRIM_CODE=code, MARGIN_ON=margin, STRESS_READ=stress)
    text = model.run_icarus(str(tmp_path), model.ACCESS_BENCH, "model_access_tb", parameters)
    return model.bench_results(text, ("access_ns", "edges", "errors"))


def test_model_late_code_reads_right_at_its_time(tmp_path):
    found = access_run(tmp_path, 7)
    assert found["errors"] == 0 and found["edges"] == 16
    expected = 0.92 + 0.05 * math.log(900 / usable_mv(0.92)) + 0.30
    assert found["access_ns"] == pytest.approx(expected, abs=0.002)


def test_model_code_before_t50_reads_wrong(tmp_path):
    assert access_run(tmp_path, 0)["errors"] == 24


def test_model_margin_opposes_the_bit_on_d(tmp_path):
    # Code 1 leaves a usable differential between 0 and the 60 mV built-in offset
    assert 0 < usable_mv(0.62) < 60
    assert access_run(tmp_path, 1)["errors"] == 0
    assert access_run(tmp_path, 1, margin=1, stress=1)["errors"] == 24
    assert access_run(tmp_path, 1, margin=1, stress=0)["errors"] == 0


def test_march_on_the_model(tmp_path):
    text = model.run_icarus(str(tmp_path), model.MARCH_BENCH, "march_tb", PARAMETERS)
    assert model.bench_results(text, ("errors", "reads")) == {"errors": 0.0, "reads": 160.0}
    early = dict(PARAMETERS, T_SAE4_NS=0.50)
    text = model.run_icarus(str(tmp_path), model.MARCH_BENCH, "march_tb", early)
    assert model.bench_results(text, ("errors", "reads"))["errors"] == 160 * 8


def test_parameter_that_icarus_refuses_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.run_icarus(str(tmp_path), model.MARCH_BENCH, "march_tb", dict(PARAMETERS, T50_NS=math.nan))


# Transistor access figures beside the model's

def test_transistor_access_gives_sae_to_q_and_word_line_end(tmp_path, monkeypatch):
    print("model: the transistor access run's figures from its access.dat")
    import stimulus
    import test_measure as known

    def fake_run(folder, name, text):
        cycles = stimulus.access_sequence()
        t, columns = known.base(cycles)
        reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
        columns = known.with_extras(known.with_q(columns, t, cycles, {(reads[2], 3): 1.3e-9}),
                                    t, cycles)
        known.write(os.path.join(folder, "access.dat"), columns)
        return "", 1.0

    monkeypatch.setattr(model, "run_spice", fake_run)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    figures, _ = model.transistor_access(str(tmp_path))
    assert figures["t_access_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["sae_to_q_ns"] == pytest.approx(0.55, abs=0.01)
    assert figures["wl_fall_after_sae_ns"] == pytest.approx(0.2, abs=0.01)


def test_model_prints_transistor_access_figures(tmp_path, monkeypatch, capsys):
    names = ("c_bl_ff", "c_blbl_ff", "c_total_ff", "c_sa_ff", "r_cell_kohm", "r_cell_static_kohm",
             "t50_ns", "wl_rise_ns", *(f"t_sae{code}_ns" for code in range(8)), "offset_mv",
             "offset_one_mv", "offset_zero_mv", "tau_resolve_ns", "t_out_ns")
    blocks = {name: 1.0 for name in names}
    blocks["cpu_s"] = 1.0
    results = "result access_ns 1.2\nresult edges 16\nresult errors 0\nresult vmax 0.01\n" \
              "result dv_usable_mv 200\n"
    monkeypatch.setattr(model, "block_parameters", lambda folder, vdd: blocks)
    monkeypatch.setattr(model, "model_parameters", lambda figures, vdd: {})
    monkeypatch.setattr(model, "run_icarus", lambda *args: results)
    monkeypatch.setattr(model, "transistor_access", lambda folder: (
        {"t_access_ns": 1.25, "wl_fall_after_sae_ns": 0.31, "sae_to_q_ns": 0.47}, 1.0))
    model.run_model(str(tmp_path), VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["transistor_access_ns"]) == 1.25
    assert float(printed["wl_fall_after_sae_ns"]) == 0.31
    assert float(printed["sae_to_q_ns"]) == 0.47


# ngspice log checks

def test_gmin_retry_that_completes_is_not_fatal():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert model.fatal_lines(log) == []


def test_gmin_retry_with_no_operating_point_is_fatal():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")
    assert len(model.fatal_lines(log)) == 2


def test_other_warnings_stay_fatal():
    log = "Note: True gmin stepping completed\nWarning: unrecognized parameter (foo) - ignored\n"
    assert model.fatal_lines(log) == ["Warning: unrecognized parameter (foo) - ignored"]
