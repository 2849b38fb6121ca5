# ------------------------------------------------------------------------------
# wake.py    Standby current and wake-up figures from the wake testbench
# ------------------------------------------------------------------------------

import csv
import os
import sys

import residue
from residue import InputError, crossings, find_samples, mean_over, value_at

PARAMETERS = ("tclk", "vdd", "vref", "samples", "powerup")
PINS = ("i_vrefp", "i_vrefn", "i_vrefp_ladder", "i_vrefn_ladder")
LATCHES = (("hp", "hn"), ("lp", "ln"))
COLUMNS = residue.COLUMNS + ("pd", "idd") + PINS + ("hp", "hn", "lp", "ln")

STANDBY_PERIODS = 4        # whole periods of power-down averaged, ending one period before pd falls
SETTLED_SAMPLES = 8        # last samples whose mean error is the settled offset
WAKE_LIMIT = 2e-3          # residue error after the settled offset, V
PERIOD_TOLERANCE = 0.05

# ngspice falls back to a transient operating point when the DC one fails,
# says so only in its log, and leaves latches wherever that run stopped.
FAILED_OPERATING_POINT = ("Transient op started", "Transient op failed")


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_parameters(path):
    values = residue.read_values(path, PARAMETERS)
    if values["samples"] < SETTLED_SAMPLES or not values["samples"].is_integer():
        raise InputError(f"{path}: samples must be a whole number of at least {SETTLED_SAMPLES}")
    values["samples"] = int(values["samples"])
    for name in ("tclk", "vdd", "vref"):
        if values[name] <= 0:
            raise InputError(f"{path}: {name} must be positive")
    if values["powerup"] not in (0, 1):
        raise InputError(f"{path}: powerup must be 0 or 1")
    return values


def read_waveforms(path):
    return residue.read_waveforms(path, COLUMNS)


def check_operating_point(path):
    if not os.path.isfile(path):
        raise InputError(f"missing {path}, so the operating point cannot be checked")
    with open(path, errors="replace") as file:
        text = file.read()
    for marker in FAILED_OPERATING_POINT:
        if marker in text:
            raise InputError(f"{path}: '{marker}', the DC operating point failed")


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

def wake_time(parameters, waves):
    time, half = waves["time"], parameters["vdd"] / 2
    falls = crossings(time, waves["pd"], half, rising=False)
    if len(falls) != 1:
        raise InputError(f"pd falls {len(falls)} times, expected once")
    return falls[0]


def check_latches(waves, moment, half):
    time = waves["time"]
    for high, low in LATCHES:
        split = value_at(time, waves[high], moment) - value_at(time, waves[low], moment)
        if abs(split) < half:
            raise InputError(f"comparator latch {high}/{low} is not resolved at "
                             f"{moment * 1e9:.3f} ns ({split:+.3f} V)")


def standby(parameters, waves, wake):
    time, half, tclk = waves["time"], parameters["vdd"] / 2, parameters["tclk"]

    # Whole periods from phi1 rise to phi1 rise, clear of the pd edge
    rises = [edge for edge in crossings(time, waves["phi1"], half, rising=True)
             if edge < wake - tclk / 2]
    if len(rises) < STANDBY_PERIODS + 1:
        raise InputError(f"{len(rises)} phi1 rises before pd falls, expected at least "
                         f"{STANDBY_PERIODS + 1}")
    start, stop = rises[-STANDBY_PERIODS - 1], rises[-1]
    if abs(stop - start - STANDBY_PERIODS * tclk) > PERIOD_TOLERANCE * tclk:
        raise InputError(f"phi1 rises at {start * 1e9:.3f} and {stop * 1e9:.3f} ns are not "
                         f"{STANDBY_PERIODS} periods apart")

    pd_rises = crossings(time, waves["pd"], half, rising=True)
    if value_at(time, waves["pd"], start) < half or any(edge > start for edge in pd_rises):
        raise InputError(f"pd is not high from {start * 1e9:.3f} ns on")

    # The operating point of a power-up run has every node at 0 V
    if not parameters["powerup"]:
        check_latches(waves, time[0], half)
    check_latches(waves, start, half)

    pins = {name: mean_over(time, waves[name], start, stop) for name in PINS}
    return {
        "start": start,
        "stop": stop,
        "standby_ua": 1e6 * mean_over(time, waves["idd"], start, stop),
        "pins_na": {name: 1e9 * value for name, value in pins.items()},
    }


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake_samples(parameters, waves, wake):
    time, half = waves["time"], parameters["vdd"] / 2
    before = [edge for edge in crossings(time, waves["phi1"], half, rising=False) if edge < wake]
    settings = {"tclk": parameters["tclk"], "vdd": parameters["vdd"],
                "warmup": len(before), "samples": parameters["samples"]}
    samples = find_samples(settings, waves)

    vref = parameters["vref"]
    for sample in samples:
        if sample["code"] is None:
            sample["err"] = None
        else:
            sample["err"] = sample["vres"] - (2 * sample["vin"] - sample["code"] * vref)
    return samples


def settled_offset(samples):
    last = [sample["err"] for sample in samples[-SETTLED_SAMPLES:]]
    if len(last) < SETTLED_SAMPLES or None in last:
        raise InputError(f"the last {SETTLED_SAMPLES} samples do not all carry a valid code")
    offset = sum(last) / len(last)
    for sample in samples:
        sample["distance"] = None if sample["err"] is None else sample["err"] - offset
    return offset


def wake_figures(samples, offset):
    # First sample of the run of settled ones that reaches the end
    first = len(samples)
    while first > 0:
        err = samples[first - 1]["err"]
        if err is None or abs(err - offset) > WAKE_LIMIT:
            break
        first -= 1
    settled = len(samples) - first
    if settled < SETTLED_SAMPLES:
        raise InputError(f"only the last {settled} of {len(samples)} samples lie within "
                         f"{WAKE_LIMIT * 1e3:g} mV of the settled offset, so the wake-up "
                         f"never settles in this run")

    tail = [abs(sample["distance"]) for sample in samples[first:]]
    result = [
        ("wake_periods", first + 1),
        ("wake_offset_mv", 1e3 * offset),
        ("wake_settled_err_mv", 1e3 * max(tail)),
        ("wake_samples", len(samples)),
    ]
    if samples[0]["distance"] is not None:
        result.append(("wake_first_err_mv", 1e3 * samples[0]["distance"]))
    return result


def write_samples(path, samples):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["period", "k", "vin_v", "code", "vres_v", "err_mv"])
        for period, sample in enumerate(samples, 1):
            valid = sample["distance"] is not None
            writer.writerow([
                period,
                sample["k"],
                f"{sample['vin']:.9f}",
                sample["code"] if valid else "x",
                f"{sample['vres']:.9f}",
                f"{1e3 * sample['distance']:.6f}" if valid else "nan",
            ])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        check_operating_point(os.path.join(folder, "run.log"))
        parameters = read_parameters(os.path.join(folder, "wake.par"))
        waves = read_waveforms(os.path.join(folder, "wake.dat"))
        wake = wake_time(parameters, waves)
        quiet = standby(parameters, waves, wake)
        samples = wake_samples(parameters, waves, wake)
        offset = settled_offset(samples)
        write_samples(os.path.join(folder, "wake.csv"), samples)
        result = wake_figures(samples, offset)
    except (InputError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    pins = quiet["pins_na"]
    print(f"standby_ua = {quiet['standby_ua']:.4f}")
    print(f"pin_current_na = {max(abs(value) for value in pins.values()):.4f}")
    for name, value in pins.items():
        print(f"{name[2:]}_na = {value:.4f}")
    for name, value in result:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
