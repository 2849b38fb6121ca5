# ------------------------------------------------------------------------------
# test_residue.py    Tests of the ramp residue post-script
# ------------------------------------------------------------------------------

import bisect
import csv
import os
import re
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "residue.py"
PLOT = ROOT / "scripts" / "plot_residue.py"
DECK = ROOT / "benches" / "ramp.sp"

TCLK_NS = 100.0
VDD = 1.8
VREF = 0.8

# Written out of order, with one extra column, as a bench may save them
COLUMNS = ["time", "vdac", "phi2", "phi1", "dn", "dp", "idd", "vres", "vin", "voutn", "voutp", "vota"]


# ------------------------------------------------------------------------------
# Synthetic stage
# ------------------------------------------------------------------------------

def code_of(vin):
    return 1 if vin > VREF / 4 else -1 if vin < -VREF / 4 else 0


def stage(vin, gain=1.0, error=0.0, code=None, pedestal=1e-3, tail=2e-3, vdac=VREF, cm=0.9):
    """One sample: the held residue is gain * ideal + error, with the stage's own code."""
    decided = code_of(vin)
    return {
        "vin": vin,
        "code": decided if code is None else code,
        "vres": gain * (2 * vin - decided * VREF) + error,
        "pedestal": pedestal,      # load residue minus OTA output at the end of p2
        "tail": tail,              # OTA settling error 1 ns before the end of p2
        "vdac": vdac,
        "cm": cm,
    }


KICK = 7e-3                # bottom-plate injection after the phi2 fall, never read

# a full-scale ramp whose first input comes back at the end, as in the testbench
RAMP = [round(-0.8 + 0.05 * i, 10) for i in range(33)] + [-0.8]


def warm_up(count):
    """Periods before the first sample, far off the line, with a drifting common mode."""
    return [stage(0.5 * (k % 2), error=0.3 * (-1) ** k, vdac=0.7 + 0.2 * (k % 2), cm=1.0 - 0.2 * k / count)
            for k in range(count)]


# 0.8 us at 100 ns, as the testbench warms up at 10 MS/s
WARMUP = warm_up(8)


def waveforms(samples, vin_at_phi1_rise=False, skip_phi2=None):
    """Piecewise-linear waveforms in ns, one period per sample, 200 ps phase edges."""
    points = {name: [(0.0, 0.0)] for name in COLUMNS if name != "time"}
    points["vin"] = [(0.0, samples[0]["vin"])]
    points["vdac"] = [(0.0, VREF)]
    points["voutp"] = [(0.0, 0.9)]
    points["voutn"] = [(0.0, 0.9)]
    previous = {"dp": 0.0, "dn": 0.0, "vota": 0.0, "vres": 0.0, "cm": 0.9}

    for n, sample in enumerate(samples):
        t0 = n * TCLK_NS
        final = sample["vres"] - sample["pedestal"]
        high_p = VDD if sample["code"] in (1, "invalid") else 0.0
        high_n = VDD if sample["code"] in (-1, "invalid") else 0.0

        # phases cross vdd/2 at t0 + 0.1, 49.3, 50.3 and 99.3 ns
        points["phi1"] += [(t0, 0.0), (t0 + 0.2, VDD), (t0 + 49.2, VDD), (t0 + 49.4, 0.0)]
        if n != skip_phi2:
            points["phi2"] += [(t0 + 50.2, 0.0), (t0 + 50.4, VDD), (t0 + 99.2, VDD), (t0 + 99.4, 0.0)]

        # input steps just after the phi1 fall, or at the phi1 rise
        if vin_at_phi1_rise and n > 0:
            points["vin"] += [(t0 + 0.1, samples[n - 1]["vin"]), (t0 + 0.3, sample["vin"])]
        if not vin_at_phi1_rise and n + 1 < len(samples):
            points["vin"] += [(t0 + 49.6, sample["vin"]), (t0 + 49.8, samples[n + 1]["vin"])]

        # latch reset in phi1, decision before phi2
        for name, level in (("dp", high_p), ("dn", high_n)):
            points[name] += [(t0 + 0.5, previous[name]), (t0 + 0.6, 0.0),
                             (t0 + 49.9, 0.0), (t0 + 50.0, level)]
            previous[name] = level

        # OTA output shorted in phi1, settling in phi2
        amplify = [(t0 + 50.4, 0.0), (t0 + 60.0, final + sample["tail"]),
                   (t0 + 98.3, final + sample["tail"]), (t0 + 99.3, final)]
        points["vota"] += [(t0 + 0.2, previous["vota"]), (t0 + 0.4, 0.0)] + amplify
        points["voutp"] += [(t0 + 0.2, previous["cm"] + previous["vota"] / 2), (t0 + 0.4, 0.9)]
        points["voutn"] += [(t0 + 0.2, previous["cm"] - previous["vota"] / 2), (t0 + 0.4, 0.9)]
        points["voutp"] += [(t, sample["cm"] + v / 2) for t, v in amplify]
        points["voutn"] += [(t, sample["cm"] - v / 2) for t, v in amplify]
        previous["vota"], previous["cm"] = final, sample["cm"]

        # load follows the OTA with a pedestal from the phi2 rise, then its bottom
        # plates open and their injection kicks the floating capacitors
        points["vres"] += [(t0 + 50.2, previous["vres"])]
        points["vres"] += [(t, v + sample["pedestal"]) for t, v in amplify]
        points["vres"] += [(t0 + 99.7, sample["vres"]), (t0 + 99.9, sample["vres"] + KICK)]
        previous["vres"] = sample["vres"] + KICK

        points["vdac"] += [(t0 + 50.0, VREF), (t0 + 50.4, sample["vdac"]),
                           (t0 + 99.9, sample["vdac"]), (t0 + 100.3, VREF)]

    end = len(samples) * TCLK_NS + 20.0
    points["phi1"] += [(len(samples) * TCLK_NS, 0.0), (len(samples) * TCLK_NS + 0.2, VDD)]
    return points, end


def value_at(curve, t):
    times = [point[0] for point in curve]
    i = bisect.bisect_right(times, t)
    if i == 0:
        return curve[0][1]
    if i == len(curve):
        return curve[-1][1]
    (t0, v0), (t1, v1) = curve[i - 1], curve[i]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def write_case(folder, samples, warmup=WARMUP, expected=None, drop_column=None,
               parameters=None, tclk_ns=TCLK_NS, **options):
    # Another period scales the whole time axis, edges and settling included.
    every = list(warmup) + list(samples)
    points, end = waveforms(every, **options)
    times = sorted({t for curve in points.values() for t, _ in curve} | {end})
    columns = [name for name in COLUMNS if name != drop_column]
    scale = tclk_ns / TCLK_NS

    with open(folder / "ramp.dat", "w") as file:
        file.write(" " + "".join(f"{name:<16}" for name in columns) + "\n")
        for t in times:
            row = [t * scale * 1e-9 if name == "time" else value_at(points[name], t)
                   for name in columns]
            file.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")

    if parameters is None:
        parameters = {"tclk": tclk_ns * 1e-9, "vdd": VDD, "vref": VREF, "warmup": len(warmup),
                      "samples": len(samples) if expected is None else expected}
    with open(folder / "ramp.par", "w") as file:
        for name, value in parameters.items():
            file.write(f"{name} = {value}\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, text = line.partition(" = ")
        values[name] = float(text)
    return values


def check(values, expected, tolerance=0.005):
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=tolerance), name


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# Gain 1% low and 3 mV held offset: the ideal residue spans -0.8 to +0.8 V, so the
# error runs from +11 to -5 mV. The fitted slope takes the gain error, so every
# segment keeps the 3 mV. The OTA output is 1 mV below the held value, and its 2 mV
# settling tail averages to 1 mV over the last ns. The warm-up common modes of 1.0
# and 0.8 V are never read.
KNOWN = {
    "residue_err_mv": 8.0, "offset_mv": 3.0, "bad_samples": 0, "samples": 34,
    "seg_offset_p_mv": 3.0, "seg_offset_z_mv": 3.0, "seg_offset_m_mv": 3.0, "seg_spread_mv": 0.0,
    "seg_slope": 0.99, "cm_first_err_mv": 0.0,
    "vdac_min_mv": 800.0, "vdac_max_mv": 800.0, "hold_spread_mv": 0.0, "out_cm_mv": 900.0,
    "voutp_min_v": 0.9 + (-0.792 + 0.002) / 2, "voutp_max_v": 0.9 + (0.792 + 0.002) / 2,
    "voutn_min_v": 0.9 - (0.792 + 0.002) / 2, "voutn_max_v": 0.9 - (-0.792 + 0.002) / 2,
}


def known_ramp():
    return [stage(vin, gain=0.99, error=3e-3) for vin in RAMP]


def test_gain_error_known_answer(tmp_path):
    write_case(tmp_path, known_ramp())
    check(figures(tmp_path), KNOWN)


def ngspice_warmup(folder, tclk):
    """Warm-up periods that the testbench's own parameters give at this tclk."""
    text = DECK.read_text()
    control = text.index(".control")
    parameters = [line for line in text[:control].splitlines() if line.lower().startswith(".param")]
    assert any("twarm" in line for line in parameters), "the testbench has no warm-up time"
    # signoff sets tclk after the deck's own value, which ngspice lets win
    deck = ["warm-up of the ramp testbench", *parameters,
            "vwarm warm 0 {warmup}", "vcount count 0 {periods}", "vsamples samples 0 {samples}",
            "rwarm warm 0 1k", "rcount count 0 1k", "rsamples samples 0 1k",
            ".control", "set num_threads=1", "op", "print v(warm) v(count) v(samples)", ".endc",
            f".param tclk={tclk}", ".end"]
    result = subprocess.run(["ngspice", "-b"], input="\n".join(deck) + "\n",
                            capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"v\((\w+)\) = (\S+)", result.stdout))
    assert set(found) == {"warm", "count", "samples"}, result.stdout
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("tclk, warmup", [("100n", 8), ("5e-8", 16)], ids=["10msps", "20msps"])
def test_testbench_warms_up_for_a_time(tmp_path, tclk, warmup):
    values = ngspice_warmup(tmp_path, tclk)
    assert values["warm"] == warmup
    assert values["count"] == warmup + values["samples"]


@pytest.mark.parametrize("tclk_ns, tclk", [(100.0, "100n"), (50.0, "5e-8")], ids=["10msps", "20msps"])
def test_known_answer_after_the_testbench_warmup(tmp_path, tclk_ns, tclk):
    # The warm-up periods lie far off the line, so a sample read from them
    # would show in every figure.
    count = int(ngspice_warmup(tmp_path, tclk)["warm"])
    write_case(tmp_path, known_ramp(), warmup=warm_up(count), tclk_ns=tclk_ns)
    check(figures(tmp_path), KNOWN)


def test_input_sampled_at_phi1_fall(tmp_path):
    # A script sampling at the phi1 rise would read the previous input, 50 mV away
    write_case(tmp_path, known_ramp(), vin_at_phi1_rise=True)
    check(figures(tmp_path), KNOWN)


def test_swapped_sign(tmp_path):
    # Error is -2 x ideal, zero only at the three samples whose ideal residue is zero
    write_case(tmp_path, [stage(vin, gain=-1.0) for vin in RAMP])
    check(figures(tmp_path), {"residue_err_mv": 1600.0, "offset_mv": 0.0, "bad_samples": 31})


def test_three_level_segment_error(tmp_path):
    # The samples at both ends are held at 805 mV, outside Vref, so they alone are bad
    write_case(tmp_path, [stage(vin, error=code_of(vin) * 5e-3) for vin in RAMP])
    check(figures(tmp_path), {
        "residue_err_mv": 5.0, "offset_mv": 0.0, "bad_samples": 3, "seg_spread_mv": 10.0,
        "seg_offset_p_mv": 5.0, "seg_offset_z_mv": 0.0, "seg_offset_m_mv": -5.0,
    })


def test_range_after_offset(tmp_path):
    # A 6 mV offset puts the raw +0.8 V end sample past Vref, but not the corrected one
    write_case(tmp_path, [stage(vin, error=6e-3) for vin in RAMP])
    check(figures(tmp_path), {"residue_err_mv": 0.0, "offset_mv": 6.0, "bad_samples": 0})


def test_range_beyond_vref(tmp_path):
    # 1 mV past Vref after the offset is out of range, though only 1 mV off the line
    samples = [stage(vin) for vin in RAMP]
    samples[-2]["vres"] += 1e-3
    samples[0]["vres"] -= 1e-3
    write_case(tmp_path, samples)
    check(figures(tmp_path), {"residue_err_mv": 1.0, "offset_mv": 0.0, "bad_samples": 2})


def test_invalid_code_is_bad(tmp_path):
    samples = known_ramp()
    samples[10]["code"] = "invalid"
    write_case(tmp_path, samples)
    check(figures(tmp_path), {"residue_err_mv": 8.0, "bad_samples": 1, "samples": 34})


def test_bad_sample_limit(tmp_path):
    # Vref/64 is 12.5 mV: two samples 13 mV from the line are bad, one at 12 mV is not
    samples = [stage(vin) for vin in RAMP]
    for index, error in ((5, 13e-3), (20, -13e-3), (8, 12e-3)):
        samples[index]["vres"] += error
    write_case(tmp_path, samples)
    check(figures(tmp_path), {"residue_err_mv": 13.0, "offset_mv": 0.0, "bad_samples": 2})


def test_slope_alone_leaves_no_segment_spread(tmp_path):
    # Raw segment means of this error would be -2.5, 0 and +2.5 mV
    write_case(tmp_path, [stage(vin, gain=0.99) for vin in RAMP])
    check(figures(tmp_path), {
        "seg_offset_p_mv": 0.0, "seg_offset_z_mv": 0.0, "seg_offset_m_mv": 0.0,
        "seg_spread_mv": 0.0, "seg_slope": 0.99,
    }, tolerance=1e-4)


@pytest.mark.parametrize("levels, spread", [((3.0, -1.0, 0.5), 4.0), ((-1.5, 0.5, 2.0), 3.5)],
                         ids=["p_highest", "m_highest"])
def test_three_levels_under_a_slope(tmp_path, levels, spread):
    offset = dict(zip((1, 0, -1), levels))
    write_case(tmp_path, [stage(vin, gain=1.002, error=offset[code_of(vin)] * 1e-3)
                          for vin in RAMP])
    check(figures(tmp_path), {
        "seg_offset_p_mv": levels[0], "seg_offset_z_mv": levels[1], "seg_offset_m_mv": levels[2],
        "seg_spread_mv": spread, "seg_slope": 1.002,
    }, tolerance=1e-4)


@pytest.mark.parametrize("shift", [1.2e-3, -0.7e-3], ids=["above", "below"])
def test_first_common_mode_against_its_repeat(tmp_path, shift):
    # Only the first sample and the last one with its input are compared, so the
    # mirrored input at +0.8 V is not read
    samples = [stage(vin) for vin in RAMP]
    samples[0]["cm"] += shift
    samples[16]["cm"] += 5e-3
    samples[-2]["cm"] += 3e-3
    write_case(tmp_path, samples)
    check(figures(tmp_path), {"cm_first_err_mv": abs(shift) * 1e3}, tolerance=1e-4)


def test_missing_segment_not_printed(tmp_path):
    write_case(tmp_path, [stage(vin) for vin in (-0.1, 0.0, 0.1, 0.3, 0.5, -0.1)])
    values = figures(tmp_path)
    assert "seg_offset_m_mv" not in values
    check(values, {"seg_offset_p_mv": 0.0, "seg_offset_z_mv": 0.0, "seg_spread_mv": 0.0})


# ------------------------------------------------------------------------------
# Extremes first and last
# ------------------------------------------------------------------------------

def ordered_samples():
    vins = [0.75, 0.6, 0.45, 0.3, 0.15, 0.05, -0.05, -0.15, -0.3, -0.45, -0.6, -0.75]
    samples = [stage(vin) for vin in vins]
    samples[0].update(vres=0.706, pedestal=1.3e-3, tail=4e-3, vdac=0.801, cm=0.905)
    samples[-1].update(vres=-0.702, pedestal=1.4e-3, tail=2e-3, vdac=0.7995, cm=0.895)
    return samples + [dict(samples[0])]


# The +0.75 V sample comes back at the end, common mode and all. Errors are
# +6 mV there, twice (ideal residue +0.7 V, D = +1), and -2 mV at -0.75 V
# (ideal -0.7 V, D = -1). About the segment means (ideal 0.34, 0 and
# -0.25 V, error 2.4, 0 and -0.5 mV) the fit sees a slope error of 5.22/1.262 mV/V,
# which sets the offsets. Held minus averaged OTA output is 1.3 - 2.0 mV at
# +0.75 V, 1.4 - 1.0 mV at -0.75 V and 1.0 - 1.0 mV between.
SLOPE_ERROR = 5.22 / 1.262
ORDERED = {
    "residue_err_mv": 4.0, "offset_mv": 2.0, "bad_samples": 0, "samples": 13,
    "seg_offset_p_mv": 2.4 - 0.34 * SLOPE_ERROR, "seg_offset_z_mv": 0.0,
    "seg_offset_m_mv": -0.5 + 0.25 * SLOPE_ERROR, "seg_spread_mv": 2.4 - 0.34 * SLOPE_ERROR,
    "seg_slope": 1 + 1e-3 * SLOPE_ERROR, "cm_first_err_mv": 0.0,
    "vdac_min_mv": 799.5, "vdac_max_mv": 801.0, "hold_spread_mv": 1.1, "out_cm_mv": 900 + 5 / 13,
    "voutp_max_v": 0.905 + 0.7047 / 2, "voutn_min_v": 0.905 - 0.7047 / 2,
    "voutp_min_v": 0.895 - 0.7034 / 2, "voutn_max_v": 0.895 + 0.7034 / 2,
}


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_first", "worst_last"])
def test_extremes_in_both_orders(tmp_path, reverse):
    samples = ordered_samples()
    if reverse:
        samples.reverse()
    write_case(tmp_path, samples, warmup=warm_up(9)[::-1])
    check(figures(tmp_path), ORDERED, tolerance=1e-4)


# ------------------------------------------------------------------------------
# Samples file and plot
# ------------------------------------------------------------------------------

def test_samples_file(tmp_path):
    samples = known_ramp()
    samples[10]["code"] = "invalid"
    write_case(tmp_path, samples)
    figures(tmp_path)
    with open(tmp_path / "samples.csv") as file:
        rows = list(csv.DictReader(file))
    assert list(rows[0]) == ["k", "vin_v", "code", "vres_v", "err_mv"]
    assert len(rows) == 34
    assert int(rows[0]["k"]) == len(WARMUP)
    assert float(rows[0]["vin_v"]) == pytest.approx(-0.8)
    assert float(rows[0]["err_mv"]) == pytest.approx(8.0, abs=1e-3)
    assert float(rows[-2]["err_mv"]) == pytest.approx(-8.0, abs=1e-3)
    assert float(rows[-1]["err_mv"]) == pytest.approx(8.0, abs=1e-3)
    assert rows[10]["code"] == "x"


def test_plot(tmp_path):
    write_case(tmp_path, known_ramp())
    figures(tmp_path)
    image = tmp_path / "residue.png"
    result = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "samples.csv"), str(image)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = image.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert 700 <= width <= 900 and 400 <= height <= 600


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def fails(folder):
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert result.stderr.startswith("error: ")
    assert not (folder / "samples.csv").exists()
    return result.stderr


@pytest.mark.parametrize("name", ["ramp.par", "ramp.dat"])
def test_missing_file(tmp_path, name):
    write_case(tmp_path, known_ramp())
    (tmp_path / name).unlink()
    assert name in fails(tmp_path)


def test_missing_column(tmp_path):
    write_case(tmp_path, known_ramp(), drop_column="vdac")
    assert "vdac" in fails(tmp_path)


def test_garbled_value(tmp_path):
    write_case(tmp_path, known_ramp())
    lines = (tmp_path / "ramp.dat").read_text().splitlines(keepends=True)
    fields = lines[500].split()
    fields[7] = "1.2.3e-01"
    lines[500] = " ".join(fields) + "\n"
    (tmp_path / "ramp.dat").write_text("".join(lines))
    assert "1.2.3e-01" in fails(tmp_path)


def test_missing_parameter(tmp_path):
    write_case(tmp_path, known_ramp(),
               parameters={"tclk": 1e-7, "vdd": VDD, "warmup": 8, "samples": 34})
    assert "vref" in fails(tmp_path)


def test_missing_warmup(tmp_path):
    write_case(tmp_path, known_ramp(),
               parameters={"tclk": 1e-7, "vdd": VDD, "vref": VREF, "samples": 34})
    assert "warmup" in fails(tmp_path)


@pytest.mark.parametrize("text", ["8.5", "eight", "nan", "-8"])
def test_garbled_warmup(tmp_path, text):
    write_case(tmp_path, known_ramp(),
               parameters={"tclk": 1e-7, "vdd": VDD, "vref": VREF, "warmup": text, "samples": 34})
    fails(tmp_path)


def test_warmup_shorter_than_its_time(tmp_path):
    # eight periods at 50 ns, as a count of periods would give at 20 MS/s
    write_case(tmp_path, known_ramp(), tclk_ns=50.0)
    assert "shorter than 0.8 us" in fails(tmp_path)


def test_too_few_samples(tmp_path):
    write_case(tmp_path, known_ramp(), expected=35)
    fails(tmp_path)


def test_no_repeat_of_the_first_input(tmp_path):
    write_case(tmp_path, [stage(vin) for vin in RAMP[:-1]])
    assert "repeats" in fails(tmp_path)


def test_segments_too_short_for_a_slope(tmp_path):
    write_case(tmp_path, [stage(vin) for vin in (-0.5, 0.0, 0.5, -0.5)])
    assert "slope" in fails(tmp_path)


def test_missing_phi2_pulse(tmp_path):
    write_case(tmp_path, known_ramp(), skip_phi2=12)
    assert "phi2" in fails(tmp_path)
