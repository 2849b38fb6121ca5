# ------------------------------------------------------------------------------
# test_wake.py    Tests of the wake testbench's post-script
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
SCRIPT = ROOT / "benches" / "wake.py"
PLOT = ROOT / "scripts" / "plot_wake.py"
DECK = ROOT / "benches" / "wake.sp"

TCLK_NS = 100.0
VDD = 1.8
VREF = 0.8
VIN = 0.75

# Written out of order, with one extra column, as a bench may save them
COLUMNS = ["time", "idd", "vdac", "phi2", "pd", "phi1", "dn", "dp", "vres", "vin", "voutn",
           "voutp", "vota", "i_vrefn_ladder", "i_vrefp", "hn", "hp", "ln", "lp", "i_vrefn",
           "i_vrefp_ladder", "ntop_p"]

GOOD_LOG = """Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
"""


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------

def code_of(vin):
    return 1 if vin > VREF / 4 else -1 if vin < -VREF / 4 else 0


def wake_run(errors, hold=6, standby_ua=0.5, pins_na=(1.0, -3.0, 2.0, 0.5), latch=VDD,
             metastable=None):
    """hold periods of power-down, then one period per error in volts, input alternating.

    Periods begin at the phi1 rise, 1 ns + k tclk. Period 0 draws 50 uA, as the
    settling after the operating point, and every period after pd falls 468 uA,
    so a window off by a period shows.
    """
    points = {name: [] for name in COLUMNS if name != "time"}

    def add(name, *pairs):
        points[name].extend(pairs)

    periods = hold + len(errors)
    wake = 1.0 + hold * TCLK_NS
    vin = [VIN] * (hold + 1) + [VIN * (-1) ** n for n in range(1, len(errors))]

    add("pd", (0.0, VDD), (wake - 0.1, VDD), (wake + 0.1, 0.0))
    add("vdac", (0.0, VREF))
    for name, value in zip(("i_vrefp", "i_vrefn", "i_vrefp_ladder", "i_vrefn_ladder"), pins_na):
        add(name, (0.0, 5e-9), (1.0 + TCLK_NS, value * 1e-9), (wake - 0.2, value * 1e-9),
            (wake, 2e-5), (wake + periods * TCLK_NS, 2e-5))
    for name, level in (("hp", 0.0), ("hn", latch), ("lp", latch), ("ln", 0.0)):
        add(name, (0.0, level if metastable is None else metastable), (5.0, level))
    add("ntop_p", (0.0, 0.4))

    add("phi1", (0.0, VDD))
    add("phi2", (0.0, 0.0))
    add("vin", (0.0, vin[0]))
    add("idd", (0.0, 50e-6))
    add("dp", (0.0, 0.0)), add("dn", (0.0, 0.0))
    add("vres", (0.0, 0.0)), add("vota", (0.0, 0.0))
    add("voutp", (0.0, 0.9)), add("voutn", (0.0, 0.9))
    for k in range(periods + 1):
        t0 = 1.0 + k * TCLK_NS
        if k > 0:
            add("phi1", (t0 - 0.1, 0.0), (t0 + 0.1, VDD))
        if k == periods:
            break
        add("phi1", (t0 + 48.9, VDD), (t0 + 49.1, 0.0))
        add("phi2", (t0 + 49.9, 0.0), (t0 + 50.1, VDD), (t0 + 98.9, VDD), (t0 + 99.1, 0.0))
        if k + 1 < len(vin):
            add("vin", (t0 + 74.9, vin[k]), (t0 + 75.1, vin[k + 1]))

        # 0.51 uA more while phi1 is high and 0.49 uA less while it is low, which
        # average out over whole periods alone, and 0.2 pC spikes at the phi1
        # edges, one each way
        high, low = (standby_ua + 0.51) * 1e-6, (standby_ua - 0.49) * 1e-6
        middle = (high + low) / 2
        if 1 <= k < hold:
            add("idd", (t0 - 0.1, low), (t0, middle + 2e-3), (t0 + 0.1, high),
                (t0 + 48.9, high), (t0 + 49.0, middle - 2e-3), (t0 + 49.1, low))
        elif k == hold:
            add("idd", (t0 - 0.1, low), (t0 + 0.2, 468e-6))
        elif k == 0:
            add("idd", (t0 + TCLK_NS - 0.3, 50e-6), (t0 + TCLK_NS - 0.15, low))

        # code and held residue after the decision
        if k >= hold:
            value = vin[k]
            error = errors[k - hold]
            code = code_of(value)
            held = 2 * value - code * VREF + error
            for name, level in (("dp", VDD if code == 1 else 0.0), ("dn", VDD if code == -1 else 0.0)):
                add(name, (t0 + 0.5, points[name][-1][1]), (t0 + 0.6, 0.0),
                    (t0 + 50.5, 0.0), (t0 + 50.6, level))
            previous = points["vres"][-1][1]
            add("vres", (t0 + 50.2, previous), (t0 + 60.0, held))
            add("vota", (t0 + 0.2, points["vota"][-1][1]), (t0 + 0.4, 0.0), (t0 + 60.0, held))
            add("voutp", (t0 + 60.0, 0.9 + held / 2))
            add("voutn", (t0 + 60.0, 0.9 - held / 2))

    end = 1.0 + periods * TCLK_NS + 5.0
    return points, end


def value_at(curve, t):
    times = [point[0] for point in curve]
    i = bisect.bisect_right(times, t)
    if i == 0:
        return curve[0][1]
    if i == len(curve):
        return curve[-1][1]
    (t0, v0), (t1, v1) = curve[i - 1], curve[i]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def write_case(folder, errors, drop_column=None, log=GOOD_LOG, parameters=None, garble=False,
               **options):
    points, end = wake_run(errors, **options)
    times = sorted({t for curve in points.values() for t, _ in curve if t <= end} | {end})
    columns = [name for name in COLUMNS if name != drop_column]
    with open(folder / "wake.dat", "w") as file:
        file.write(" " + "".join(f"{name:<16}" for name in columns) + "\n")
        for n, t in enumerate(times):
            row = [t * 1e-9 if name == "time" else value_at(points[name], t) for name in columns]
            text = "".join(f"{value: .8e} " for value in row)
            if garble and n == len(times) // 2:
                text = text.replace("e", "x", 1)
            file.write(" " + text + "\n")

    if parameters is None:
        parameters = {"tclk": TCLK_NS * 1e-9, "vdd": VDD, "vref": VREF, "samples": 36, "powerup": 0}
    with open(folder / "wake.par", "w") as file:
        for name, value in parameters.items():
            file.write(f"{name} = {value}\n")
    if log is not None:
        (folder / "run.log").write_text(log)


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


def fails(folder, message):
    result = run(folder)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

OFFSET = 1.5e-3


def test_settled_from_the_first_period(tmp_path):
    # Errors of +-0.4 mV about the offset, so the first period already holds
    errors = [OFFSET + 0.4e-3 * (-1) ** n for n in range(38)]
    write_case(tmp_path, errors)
    values = figures(tmp_path)
    assert values["wake_periods"] == 1
    assert values["wake_offset_mv"] == pytest.approx(1.5, abs=1e-4)
    assert values["wake_first_err_mv"] == pytest.approx(0.4, abs=1e-4)
    assert values["wake_settled_err_mv"] == pytest.approx(0.4, abs=1e-4)
    assert values["wake_samples"] == 38


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_late_wake(tmp_path, sign):
    # 50 mV halving each period: 3.1 mV in period 5, 1.6 mV in period 6
    errors = [OFFSET + sign * 50e-3 * 0.5 ** n for n in range(38)]
    write_case(tmp_path, errors)
    values = figures(tmp_path)
    assert values["wake_periods"] == 6
    assert values["wake_offset_mv"] == pytest.approx(1.5, abs=1e-4)
    assert values["wake_first_err_mv"] == pytest.approx(sign * 50.0, abs=1e-3)


def test_limit_is_inclusive_of_2_mv_only(tmp_path):
    # 2.1 mV in period 11 is out, 1.9 mV in period 12 is in
    errors = [OFFSET] * 38
    errors[10] += 2.1e-3
    errors[11] -= 1.9e-3
    write_case(tmp_path, errors)
    assert figures(tmp_path)["wake_periods"] == 12


def test_sample_that_strays_after_settling(tmp_path):
    # Settled from period 3, but period 15 strays by 2.5 mV
    errors = [OFFSET + 10e-3, OFFSET - 4e-3] + [OFFSET] * 36
    errors[14] -= 2.5e-3
    write_case(tmp_path, errors)
    assert figures(tmp_path)["wake_periods"] == 16


def test_never_settles(tmp_path):
    # +-3 mV alternation has its mean at the offset, and no sample within 2 mV of it
    write_case(tmp_path, [OFFSET + 3e-3 * (-1) ** n for n in range(38)])
    fails(tmp_path, "never settles")
    with open(tmp_path / "wake.csv") as file:
        assert len(list(csv.DictReader(file))) == 38


def test_too_few_settled_samples(tmp_path):
    # The last 6 lie within 2 mV of the mean of the last 8, the one before them does not
    errors = [OFFSET + 3e-3 * (-1) ** n for n in range(31)] + [OFFSET - 2.6e-3] + [OFFSET + 0.4e-3] * 6
    write_case(tmp_path, errors)
    fails(tmp_path, "only the last 6 of 38")


def test_offset_from_the_last_eight_only(tmp_path):
    # The first 30 sit 1.8 mV above the last 8: a mean over all would move the offset
    errors = [OFFSET + 1.8e-3] * 30 + [OFFSET] * 8
    write_case(tmp_path, errors)
    values = figures(tmp_path)
    assert values["wake_offset_mv"] == pytest.approx(1.5, abs=1e-4)
    assert values["wake_periods"] == 1


def test_samples_file(tmp_path):
    errors = [OFFSET + 50e-3 * 0.5 ** n for n in range(38)]
    write_case(tmp_path, errors)
    figures(tmp_path)
    with open(tmp_path / "wake.csv") as file:
        rows = list(csv.DictReader(file))
    assert list(rows[0]) == ["period", "k", "vin_v", "code", "vres_v", "err_mv"]
    assert len(rows) == 38
    assert [int(row["period"]) for row in rows[:2]] == [1, 2]
    assert int(rows[0]["k"]) == 6
    assert float(rows[0]["vin_v"]) == pytest.approx(0.75)
    assert float(rows[1]["vin_v"]) == pytest.approx(-0.75)
    assert [int(row["code"]) for row in rows[:2]] == [1, -1]
    assert float(rows[0]["err_mv"]) == pytest.approx(50.0, abs=1e-3)
    assert float(rows[1]["err_mv"]) == pytest.approx(25.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

SETTLED = [OFFSET] * 38


@pytest.mark.parametrize("standby_ua", [0.5, 7.25])
def test_standby_over_whole_periods(tmp_path, standby_ua):
    # Half a period more would read 0.056 uA high, and a window over the first
    # period or the wake would take in its 50 or 468 uA.
    write_case(tmp_path, SETTLED, standby_ua=standby_ua)
    assert figures(tmp_path)["standby_ua"] == pytest.approx(standby_ua, abs=1e-4)


@pytest.mark.parametrize("pins_na, largest", [
    ((1.0, -3.0, 2.0, 0.5), 3.0),
    ((-0.5, 2.0, -3.0, 1.0), 3.0),
    ((0.5, -2.0, 1.0, 4.5), 4.5),
    ((4.5, 1.0, -2.0, 0.5), 4.5),
], ids=["negative_second", "negative_third", "positive_last", "positive_first"])
def test_largest_pin_current(tmp_path, pins_na, largest):
    write_case(tmp_path, SETTLED, pins_na=pins_na)
    values = figures(tmp_path)
    assert values["pin_current_na"] == pytest.approx(largest, abs=1e-4)
    for name, value in zip(("vrefp_na", "vrefn_na", "vrefp_ladder_na", "vrefn_ladder_na"), pins_na):
        assert values[name] == pytest.approx(value, abs=1e-4)


def test_standby_with_a_longer_hold(tmp_path):
    # The window follows the pd edge and not the start of the run
    write_case(tmp_path, SETTLED, hold=16, standby_ua=0.25)
    values = figures(tmp_path)
    assert values["standby_ua"] == pytest.approx(0.25, abs=1e-4)
    assert values["wake_periods"] == 1


# ------------------------------------------------------------------------------
# Runs that cannot be judged
# ------------------------------------------------------------------------------

def test_failed_operating_point(tmp_path):
    log = GOOD_LOG + "Warning: source stepping failed\nNote: Transient op started\n" \
        "Note: Transient op finished successfully\n"
    write_case(tmp_path, SETTLED, log=log)
    fails(tmp_path, "operating point failed")


def test_missing_log(tmp_path):
    write_case(tmp_path, SETTLED, log=None)
    fails(tmp_path, "missing .*run.log")


@pytest.mark.parametrize("column", ["idd", "pd", "i_vrefn_ladder", "vres", "hn"])
def test_missing_column(tmp_path, column):
    write_case(tmp_path, SETTLED, drop_column=column)
    fails(tmp_path, f"missing column {column}")


def test_garbled_number(tmp_path):
    write_case(tmp_path, SETTLED, garble=True)
    fails(tmp_path, "cannot read")


def test_missing_parameter(tmp_path):
    write_case(tmp_path, SETTLED, parameters={"tclk": 1e-7, "vdd": VDD, "samples": 36, "powerup": 0})
    fails(tmp_path, "missing vref")


def test_missing_waveforms(tmp_path):
    write_case(tmp_path, SETTLED)
    (tmp_path / "wake.dat").unlink()
    fails(tmp_path, "missing .*wake.dat")


def test_too_few_samples_after_the_wake(tmp_path):
    write_case(tmp_path, [OFFSET] * 30)
    fails(tmp_path, "30 samples after a warm-up of 6, expected 36")


def test_too_short_a_power_down(tmp_path):
    write_case(tmp_path, SETTLED, hold=4)
    fails(tmp_path, "phi1 rises before pd falls")


def test_unresolved_latch(tmp_path):
    # hn at 0.5 V against hp at 0 V has not decided, so its crossbar current
    # would count as standby current
    write_case(tmp_path, SETTLED, latch=0.5)
    fails(tmp_path, "latch hp/hn is not resolved")


def test_metastable_operating_point(tmp_path):
    # Latches that resolve in the first ns still mark a false operating point
    write_case(tmp_path, SETTLED, metastable=0.85)
    fails(tmp_path, "latch hp/hn is not resolved at 0.000 ns")


def test_power_up_starts_at_zero(tmp_path):
    # Every node of a power-up run starts at 0 V, which only such a run may do
    parameters = {"tclk": 1e-7, "vdd": VDD, "vref": VREF, "samples": 36, "powerup": 1}
    write_case(tmp_path, SETTLED, metastable=0.0, parameters=parameters)
    assert figures(tmp_path)["wake_periods"] == 1
    parameters["powerup"] = 0
    write_case(tmp_path, SETTLED, metastable=0.0, parameters=parameters)
    fails(tmp_path, "not resolved at 0.000 ns")


def test_invalid_code_at_the_end(tmp_path):
    write_case(tmp_path, SETTLED)
    text = (tmp_path / "wake.dat").read_text().splitlines()
    header = text[0].split()
    dp, dn = header.index("dp"), header.index("dn")
    rows = [line.split() for line in text[1:]]
    last = rows[-1]
    for row in rows:
        if float(row[0]) > float(last[0]) - 60e-9:
            row[dp] = row[dn] = f"{VDD:.8e}"
    (tmp_path / "wake.dat").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    fails(tmp_path, "valid code")


# ------------------------------------------------------------------------------
# Testbench and plot
# ------------------------------------------------------------------------------

def test_stage_supply_has_its_own_source():
    # Every other element on the stage's vdd node would add to the standby figure
    lines = []
    for line in DECK.read_text().split(".control")[0].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith(("*", ".")):
            lines.append(line)
    instance = next(line.split() for line in lines if line.lower().startswith("xstage"))
    supply = instance[-3]
    users = [line.split()[0] for line in lines if supply in line.split()[1:]
             and not line.lower().startswith("xstage")]
    assert users == ["vdd"], users
    assert supply == "vdd"


def png_size(path):
    with open(path, "rb") as file:
        header = file.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot(tmp_path):
    write_case(tmp_path, [OFFSET + 50e-3 * 0.5 ** n for n in range(38)])
    figures(tmp_path)
    image = tmp_path / "wake.png"
    result = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "wake.csv"), str(image)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert png_size(image) == (800, 400)


def test_plot_refuses_an_empty_file(tmp_path):
    (tmp_path / "wake.csv").write_text("period,k,vin_v,code,vres_v,err_mv\n")
    result = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "wake.csv"),
                             str(tmp_path / "wake.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "wake.png").exists()
