# ------------------------------------------------------------------------------
# test_model.py    Tests of the model parameter and comparison code
# ------------------------------------------------------------------------------

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "scripts")]

import compare
import icarus
import model_bench
import parameters
import transfer
from parameters import MeasurementError

VREF = 0.8


# ------------------------------------------------------------------------------
# Open-loop gain
# ------------------------------------------------------------------------------

def transfer_curve(gain_mid=5000.0, droop=(0.0, 0.1, 0.0, 0.3, 0.0, -0.2, 0.0, 0.1), points=101):
    vo = np.linspace(-1.0, 1.0, points)
    vi = vo * (1 + sum(d * vo ** k for k, d in enumerate(droop, 1))) / gain_mid
    return vi, vo


def test_gain_known_answer():
    fit = parameters.fit_gain(*transfer_curve())
    assert fit["gain_mid"] == pytest.approx(5000.0, rel=1e-6)
    assert fit["droop"] == pytest.approx([0.0, 0.1, 0.0, 0.3, 0.0, -0.2, 0.0, 0.1], abs=1e-5)
    assert parameters.gain_db(fit["gain_mid"]) == pytest.approx(73.979, abs=1e-3)


def test_gain_at_full_scale():
    fit = parameters.fit_gain(*transfer_curve())
    # d vi / d vo at 0.8 V is (1 + 3 0.1 v^2 + 5 0.3 v^4 - 7 0.2 v^6 + 9 0.1 v^8) / 5000
    slope = 1 + 0.3 * 0.8 ** 2 + 1.5 * 0.8 ** 4 - 1.4 * 0.8 ** 6 + 0.9 * 0.8 ** 8
    assert parameters.incremental_gain(fit, 0.8) == pytest.approx(5000 / slope, rel=1e-6)
    level = 1 + 0.1 * 0.8 ** 2 + 0.3 * 0.8 ** 4 - 0.2 * 0.8 ** 6 + 0.1 * 0.8 ** 8
    assert parameters.ota_input(fit, -0.8) == pytest.approx(-0.8 * level / 5000, rel=1e-6)


def test_gain_odd_term_keeps_its_sign():
    fit = parameters.fit_gain(*transfer_curve(droop=(0.05,) + (0.0,) * 7))
    assert fit["droop"][0] == pytest.approx(0.05, abs=1e-6)
    assert parameters.incremental_gain(fit, 0.8) < parameters.incremental_gain(fit, -0.8)


@pytest.mark.parametrize("odd", [0.05, -0.05])
def test_full_scale_gain_takes_the_lower_side(odd):
    fit = parameters.fit_gain(*transfer_curve(droop=(odd, 0.2) + (0.0,) * 6))
    lower = min(5000 / (1 + 2 * odd * 0.8 + 0.6 * 0.64), 5000 / (1 - 2 * odd * 0.8 + 0.6 * 0.64))
    assert parameters.full_scale_gain(fit) == pytest.approx(lower, rel=1e-6)


def test_gain_inverted_transfer_fails():
    vi, vo = transfer_curve()
    with pytest.raises(MeasurementError, match="not rising"):
        parameters.fit_gain(vi, -vo)


def test_gain_short_swing_fails():
    vi, vo = transfer_curve()
    inside = np.abs(vo) < 0.7
    with pytest.raises(MeasurementError, match="does not span"):
        parameters.fit_gain(vi[inside], vo[inside])


def test_gain_too_few_points_fails():
    with pytest.raises(MeasurementError, match="points within"):
        parameters.fit_gain(*transfer_curve(points=11))


# ------------------------------------------------------------------------------
# Feedback network
# ------------------------------------------------------------------------------

def test_feedback_known_answer():
    network = parameters.feedback(cs=500.0, cf=500.0, ctop=1010.0, cin=100.0)
    assert network["cap_ratio"] == pytest.approx(1.0)
    assert network["cap_parasitic"] == pytest.approx(0.22)
    assert network["beta"] == pytest.approx(1 / 2.22)


@pytest.mark.parametrize("cs, cf, ratio", [(600.0, 500.0, 1.2), (500.0, 600.0, 500 / 600)])
def test_feedback_ratio_in_both_orders(cs, cf, ratio):
    network = parameters.feedback(cs=cs, cf=cf, ctop=cs + cf, cin=50.0)
    assert network["cap_ratio"] == pytest.approx(ratio)
    assert network["cap_parasitic"] == pytest.approx(50.0 / cf)


@pytest.mark.parametrize("values", [dict(cs=500.0, cf=500.0, ctop=990.0, cin=100.0),
                                    dict(cs=500.0, cf=0.0, ctop=1000.0, cin=100.0)])
def test_feedback_impossible_values_fail(values):
    with pytest.raises(MeasurementError):
        parameters.feedback(**values)


# Amplify phase with sel_p: each pin of mdac and the rail that holds it
AMPLIFY_STATE = {"p1": "off", "p1b": "on", "p1d": "off", "p1db": "on", "p2": "on", "p2b": "off",
                 "sel_p": "on", "sel_pb": "off", "sel_n": "off", "sel_nb": "on",
                 "sel_z": "off", "sel_zb": "on"}


def held_pins(deck):
    """Rail of each mdac phase and select pin in a capacitor deck."""
    lines = [line.split() for line in deck.splitlines() if line and not line.startswith("*")]
    joined = []
    for words in lines:
        if words[0] == "+" and joined:
            joined[-1] += words[1:]
        else:
            joined.append(words)
    placed = [words for words in joined if words[0].lower().startswith("x") and words[-1] == "mdac"]
    assert len(placed) == 1, "expected one mdac"
    nets = placed[0][10:22]
    rails = {words[2]: words[1] for words in joined
             if words[0].lower().startswith("r") and words[1] in ("on", "off")}
    return dict(zip(AMPLIFY_STATE, (rails.get(net) for net in nets)))


@pytest.mark.parametrize("deck", ["model/caps_ac.sp", "benches/caps.sp"])
def test_capacitor_decks_hold_mdac_in_the_amplify_phase(deck):
    text = (ROOT / deck).read_text()
    assert "cap_array" not in text
    assert held_pins(text) == AMPLIFY_STATE


def test_swapped_phase_in_a_capacitor_deck_is_caught():
    text = (ROOT / "model" / "caps_ac.sp").read_text()
    swapped = text.replace("rp1d    off  p1d", "rp1d    on   p1d")
    assert swapped != text
    assert held_pins(swapped)["p1d"] == "on"


def test_network_from_the_capacitor_log():
    text = (CASES / "caps_ac.log").read_text()
    caps = parameters.read_figures(text, ("cs_ff", "cf_ff", "ctop_ff"), "caps_ac")
    network = parameters.feedback(caps["cs_ff"], caps["cf_ff"], caps["ctop_ff"], cin=100.0)
    # 1135.9 fF on the top plate less 558.96 and 558.971 fF of Cs and Cf
    assert network["cap_ratio"] == pytest.approx(558.96 / 558.971)
    assert network["cap_parasitic"] == pytest.approx((1135.9 - 558.96 - 558.971 + 100.0) / 558.971)


def test_capacitor_log_without_the_top_plate_fails():
    text = (CASES / "caps_ac.log").read_text().replace("ctop_ff = 1135.9", "ctop_ff =")
    with pytest.raises(MeasurementError, match="ctop_ff"):
        parameters.read_figures(text, ("cs_ff", "cf_ff", "ctop_ff"), "caps_ac")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def amplify_phase(step, tau, slew, delay, length=49e-9, dt=0.02e-9, start=100e-9):
    """Output that slews and then settles, with a kick against the step at first."""
    time = np.arange(0, start + length + 5e-9, dt)
    t = time - start - delay
    size, direction = abs(step), math.copysign(1.0, step)
    span = slew * tau
    if size <= span:
        moved = size * (1 - np.exp(-np.clip(t, 0, None) / tau))
    else:
        slew_time = (size - span) / slew
        moved = np.where(t < slew_time, slew * np.clip(t, 0, None),
                         size - span * np.exp(-(t - slew_time) / tau))
    kick = -0.05 * size * np.exp(-np.clip(time - start, 0, None) / 0.2e-9) * (time >= start)
    return time, direction * (moved + kick), start, start + length


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_linear_step_known_answer(step):
    time, wave, start, stop = amplify_phase(step, tau=2e-9, slew=0.2e9, delay=0.5e-9)
    response = parameters.step_response(time, wave, start, stop)
    assert response["step"] == pytest.approx(step, rel=1e-4)
    assert response["tau"] == pytest.approx(2e-9, rel=0.01)
    delay = parameters.settling_delay(response["amplitude"], response["step"], 2e-9, 0.2e9)
    assert delay == pytest.approx(0.5e-9, abs=0.03e-9)


@pytest.mark.parametrize("step", [0.76, -0.76])
def test_slewing_step_known_answer(step):
    time, wave, start, stop = amplify_phase(step, tau=2e-9, slew=0.1e9, delay=0.5e-9)
    response = parameters.step_response(time, wave, start, stop)
    assert response["slew"] == pytest.approx(0.1e9, rel=0.01)
    assert response["tau"] == pytest.approx(2e-9, rel=0.01)
    delay = parameters.settling_delay(response["amplitude"], response["step"], 2e-9, 0.1e9)
    assert delay == pytest.approx(0.5e-9, abs=0.03e-9)


def test_early_ringing_leaves_tau():
    time, wave, start, stop = amplify_phase(0.2, tau=2e-9, slew=0.2e9, delay=0.5e-9)
    t = np.clip(time - start, 0, None)
    wave = wave + 0.04 * np.sin(t / 0.4e-9) * np.exp(-t / 0.6e-9)
    response = parameters.step_response(time, wave, start, stop)
    assert response["tau"] == pytest.approx(2e-9, rel=0.01)


def test_step_that_never_settles_fails():
    time, wave, start, stop = amplify_phase(0.2, tau=2e-9, slew=0.2e9, delay=0.5e-9)
    wave = wave + 1e-3 * np.sin((time - start) / 1e-9)
    with pytest.raises(MeasurementError, match="does not settle"):
        parameters.step_response(time, wave, start, stop)


def test_slewing_step_without_tail():
    time, wave, start, stop = amplify_phase(-0.76, tau=2e-9, slew=0.1e9, delay=0.5e-9)
    response = parameters.step_response(time, wave, start, stop, tail=False)
    assert response == {"step": pytest.approx(-0.76, rel=1e-4), "slew": pytest.approx(0.1e9, rel=0.01)}


def responses(slews):
    small = {"step": 0.2, "slew": 1e9, "tau": 2e-9, "amplitude": 0.2}
    return [small] + [{"step": 0.76, "slew": slew, "tau": 3e-9, "amplitude": 1.0} for slew in slews]


@pytest.mark.parametrize("slews", [(0.1e9, 0.12e9), (0.12e9, 0.1e9)])
def test_settling_takes_the_lower_slew(slews):
    timing = parameters.settling(responses(slews))
    assert timing["slew"] == pytest.approx(0.1e9)
    assert timing["tau"] == pytest.approx(2e-9)


def test_settling_needs_both_kinds_of_step():
    with pytest.raises(MeasurementError, match="both below and above"):
        parameters.settling(responses(())[:1])


def test_step_that_never_moves_fails():
    time = np.arange(0, 160e-9, 0.1e-9)
    with pytest.raises(MeasurementError, match="less than 1 mV"):
        parameters.step_response(time, np.zeros_like(time), 100e-9, 149e-9)


def test_amplify_windows():
    time = np.arange(0, 300e-9, 0.1e-9)
    phi2 = np.where((time % 100e-9) > 50e-9, 1.8, 0.0)
    windows = parameters.amplify_windows(time, phi2, 1.8)
    assert len(windows) == 2
    assert [round(fall - rise, 10) for rise, fall in windows] == [pytest.approx(50e-9, abs=0.2e-9)] * 2


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_thresholds_from_the_comparator_log():
    text = (CASES / "comp.log").read_text()
    figures = parameters.read_figures(text, ("thr_hi_mv", "thr_lo_mv", "thr_err_mv"), "comp")
    assert figures["thr_hi_mv"] == pytest.approx(195.459)
    assert figures["thr_lo_mv"] == pytest.approx(-194.873)


def test_withheld_threshold_search_fails():
    text = (CASES / "comp_withheld.log").read_text()
    with pytest.raises(MeasurementError, match="thr_err_mv"):
        parameters.read_figures(text, ("thr_hi_mv", "thr_lo_mv", "thr_err_mv"), "comp")


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        parameters.read_figures("cin_ff = 1o8.2\n", ("cin_ff",), "ota_open")
    with pytest.raises(MeasurementError, match="not finite"):
        parameters.read_figures("cin_ff = nan\n", ("cin_ff",), "ota_open")


@pytest.mark.parametrize("name, message", [("ota_open_garbled.dat", "cannot read"),
                                           ("ota_open_short_row.dat", "2 values for 3 columns"),
                                           ("missing.dat", "cannot read")])
def test_bad_tables_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        parameters.read_table(CASES / name, ("vi", "vo"))


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="missing column"):
        parameters.read_table(CASES / "ota_open_garbled.dat", ("vi", "vota"))


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def sample(vin, code, vres):
    return {"vin": vin, "code": code, "vres": vres}


def modelled(vin, own, code, vres):
    return {"vin": vin, "own_code": own, "code": code, "vres": vres}


@pytest.mark.parametrize("reverse", [False, True])
def test_residue_difference_known_answer(reverse):
    transistor = [sample(-0.5, -1, 0.1003), sample(0.0, 0, 0.0001), sample(0.5, 1, 0.1001)]
    model = [modelled(-0.5, -1, -1, 0.1002), modelled(0.0, 0, 0, 0.0003), modelled(0.5, 1, 1, 0.0998)]
    if reverse:
        transistor, model = transistor[::-1], model[::-1]
    difference, offset = compare.residue_difference(compare.pair_up(transistor, model))
    # differences +0.1, -0.2 and +0.3 mV, so the offset is +0.05 mV and the distance 0.25 mV
    assert offset == pytest.approx(0.05e-3)
    assert difference == pytest.approx(0.25e-3)


def test_residue_difference_has_a_sign():
    transistor = [sample(0.1, 0, 0.2), sample(0.2, 0, 0.4)]
    same = [modelled(0.1, 0, 0, 0.2), modelled(0.2, 0, 0, 0.4)]
    mirrored = [modelled(0.1, 0, 0, -0.2), modelled(0.2, 0, 0, -0.4)]
    assert compare.residue_difference(compare.pair_up(transistor, same))[0] == pytest.approx(0)
    assert compare.residue_difference(compare.pair_up(transistor, mirrored))[0] == pytest.approx(0.2)


def test_codes_compared_away_from_thresholds():
    thresholds = (0.1955, -0.1955)
    transistor = [sample(0.1956, 1, 0.0), sample(0.1900, 0, 0.0), sample(0.3, 1, 0.0),
                  sample(-0.1940, 0, 0.0), sample(-0.3, -1, 0.0)]
    model = [modelled(0.1956, 0, 1, 0.0), modelled(0.1900, 1, 0, 0.0), modelled(0.3, 1, 1, 0.0),
             modelled(-0.1940, -1, 0, 0.0), modelled(-0.3, 0, -1, 0.0)]
    mismatched, compared = compare.code_mismatches(compare.pair_up(transistor, model), thresholds)
    assert (mismatched, compared) == (2, 3)


@pytest.mark.parametrize("model", [
    [modelled(0.1, 0, 0, 0.2)],
    [modelled(0.1, 0, 0, 0.2), modelled(0.3, 1, 1, -0.2)],
    [modelled(0.1, 0, 0, 0.2), modelled(0.2, 0, 1, 0.4)],
])
def test_mismatched_replay_fails(model):
    transistor = [sample(0.1, 0, 0.2), sample(0.2, 0, 0.4)]
    with pytest.raises(MeasurementError):
        compare.pair_up(transistor, model)


def test_replay_output_is_read():
    rows = compare.read_replay(CASES / "replay.txt")
    assert [(row["own_code"], row["code"]) for row in rows] == [(-1, -1), (0, 1), (1, 1)]
    assert rows[1]["vres"] == pytest.approx(-0.4092)


def test_garbled_replay_fails():
    with pytest.raises(MeasurementError, match="unreadable code"):
        compare.read_replay(CASES / "replay_garbled.txt")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    corner, values = parameters.read_parameters(CASES / "parameters.json")
    assert corner == "tt"
    parameters.write_parameters(tmp_path / "parameters.json", "ss_hot", values)
    assert parameters.read_parameters(tmp_path / "parameters.json") == ("ss_hot", values)


@pytest.mark.parametrize("change", ["drop", "text", "garble"])
def test_bad_parameter_file_fails(tmp_path, change):
    content = json.loads((CASES / "parameters.json").read_text())
    path = tmp_path / "parameters.json"
    if change == "drop":
        del content["parameters"]["TAU_NS"]
        path.write_text(json.dumps(content))
    elif change == "text":
        content["parameters"]["TAU_NS"] = "fast"
        path.write_text(json.dumps(content))
    else:
        path.write_text((CASES / "parameters.json").read_text()[:-20])
    with pytest.raises(MeasurementError):
        parameters.read_parameters(path)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CONTEXT = {"header": "/runs/header.spice", "netlist": "/runs/cells.spice", "vdd": 1.7}


def test_compose_puts_the_corner_after_the_title():
    deck = model_bench.compose('title line\n.include "$ROOT/spice/stage.sp"\n', CONTEXT)
    lines = deck.splitlines()
    assert lines[:4] == ["title line", '.include "/runs/header.spice"',
                         '.include "/runs/cells.spice"', ".param vdd=1.7"]
    assert lines[4] == f'.include "{ROOT}/spice/stage.sp"'


def test_step_deck_replaces_the_ramp_input():
    ramp = (ROOT / "benches" / "ramp.sp").read_text()
    deck = model_bench.step_deck(ramp)
    periods = len(model_bench.STEP_WARMUP) + len(model_bench.STEP_LEVELS)
    assert f".param periods={periods} warmup={len(model_bench.STEP_WARMUP)}" in deck
    assert "1.2995000" not in deck
    assert deck.count("pwl(") == 2
    # +0.78 V differential on a 0.9 V common mode
    assert "1.2900000" in deck and "0.5100000" in deck


def test_step_deck_without_input_block_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.step_deck("ramp\n.end\n")


def test_comp_deck_takes_fewer_steps():
    deck = model_bench.comp_deck((ROOT / "benches" / "comp.sp").read_text())
    assert f"let steps      = {model_bench.COMP_STEPS}" in deck
    # 100 mV over 2^steps, and the midpoint of the last bracket, keeps 0.05 mV
    assert 100.0 / 2 ** model_bench.COMP_STEPS / 2 <= 0.05
    with pytest.raises(model_bench.BenchError):
        model_bench.comp_deck("comp\n.end\n")


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

IDEAL = {name: 0.0 for name in parameters.MODEL_PARAMETERS}
IDEAL.update(VREF=VREF, CAP_RATIO=1.0, GAIN_MID=1e12, TAU_NS=0.1, SLEW_V_PER_NS=100.0,
             THR_HI=0.2, THR_LO=-0.2)

LEVELS = [-0.7, -0.2001, -0.1999, 0.0, 0.1999, 0.2001, 0.7]


@pytest.fixture(scope="module")
def iverilog():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")


def test_model_ideal_transfer(tmp_path, iverilog):
    rows = icarus.run_model(tmp_path, LEVELS, IDEAL, 100e-9)
    codes = [row["own_code"] for row in rows]
    assert codes == [-1, -1, 0, 0, 0, 1, 1]
    for level, code, row in zip(LEVELS, codes, rows):
        assert row["vres"] == pytest.approx(2 * level - code * VREF, abs=1e-9)


def test_model_finite_gain(tmp_path, iverilog):
    values = dict(IDEAL, GAIN_MID=2000.0, CAP_PARASITIC=0.2, DROOP_2=0.5)
    rows = icarus.run_model(tmp_path, [0.3, -0.15], values, 100e-9)
    beta = 1 / 2.2
    for level, row in zip([0.3, -0.15], rows):
        ideal = 2 * level - row["own_code"] * VREF
        v = row["vres"]
        # the held residue solves v + v (1 + 0.5 v^2) / (2000 beta) = ideal
        assert v + v * (1 + 0.5 * v * v) / (2000 * beta) == pytest.approx(ideal, abs=1e-9)
        assert abs(v) < abs(ideal)


def test_model_incomplete_settling(tmp_path, iverilog):
    # 49 ns of p2 less a 4 ns delay is 9 time constants of 5 ns; 0.4 V stays linear
    values = dict(IDEAL, TAU_NS=5.0, DELAY_NS=4.0, SLEW_V_PER_NS=1.0)
    rows = icarus.run_model(tmp_path, [0.2 - 0.0001], values, 100e-9)
    assert rows[0]["vres"] == pytest.approx(0.3998 * (1 - math.exp(-9.0)), rel=1e-6)


def test_model_slew_limit(tmp_path, iverilog):
    # 0.8 V at 0.02 V/ns slews for 0.7 V (35 ns), then settles 0.1 V with 5 ns
    values = dict(IDEAL, TAU_NS=5.0, SLEW_V_PER_NS=0.02)
    rows = icarus.run_model(tmp_path, [-0.8], values, 100e-9)
    expected = -0.8 + 0.1 * math.exp(-(49.0 - 35.0) / 5.0)
    assert rows[0]["vres"] == pytest.approx(expected, rel=1e-6)


def test_model_at_forced_code(tmp_path, iverilog):
    rows = icarus.run_model(tmp_path, [0.2001], IDEAL, 100e-9, codes=[0])
    assert rows[0]["own_code"] == 1
    assert rows[0]["vres"] == pytest.approx(0.4002, abs=1e-9)


# ------------------------------------------------------------------------------
# Transfer and DNL
# ------------------------------------------------------------------------------

def fine_ramp(error_gain=0.0, points=4096):
    levels = np.linspace(-0.8, 0.8, points)
    codes = np.where(levels > 0.2, 1, np.where(levels < -0.2, -1, 0))
    residues = (2 * levels - codes * VREF) * (1 - error_gain)
    return levels, codes, transfer.reconstructed(levels, codes, residues, VREF)


def test_ideal_stage_has_no_dnl():
    widths = transfer.code_widths(*fine_ramp())
    assert np.max(np.abs(transfer.dnl(widths))) < 1e-9


def test_gain_error_dnl_known_answer():
    # Codes inside a segment widen by e / (1 - e). At each threshold the estimate
    # jumps by 0.4 V e = 0.2 mV, which the codes there lose, 0.128 LSB in all.
    error_gain = 5e-4
    dnl = transfer.dnl(transfer.code_widths(*fine_ramp(error_gain=error_gain)))
    widened = error_gain / (1 - error_gain)
    assert np.median(dnl) == pytest.approx(widened, rel=1e-3)
    lost = dnl - widened
    for threshold in (-0.2, 0.2):
        code = int(round((threshold + 0.8) / transfer.LSB))
        assert lost[code - 4:code + 3].sum() == pytest.approx(-0.128, abs=0.002)
    assert dnl.min() < -0.064
    steps = transfer.decision_steps(*fine_ramp(error_gain=error_gain))
    assert steps == pytest.approx([0.128, 0.128], abs=0.001)


def test_non_monotonic_segment_fails():
    levels, codes, estimate = fine_ramp()
    estimate[100] = estimate[102]
    with pytest.raises(MeasurementError, match="monotonic"):
        transfer.code_widths(levels, codes, estimate)
