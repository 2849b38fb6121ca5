# ------------------------------------------------------------------------------
# residue.py    Residue error figures from the ramp testbench
# ------------------------------------------------------------------------------

import bisect
import csv
import os
import sys

PARAMETERS = ("tclk", "vdd", "vref", "warmup", "samples")
COLUMNS = ("time", "phi1", "phi2", "vin", "vres", "vota", "voutp", "voutn", "dp", "dn", "vdac")

AVERAGE_WINDOW = 1e-9      # vota averaged over the end of p2
MIN_HOLD = 2e-9            # data past the phi2 fall that clears the load's bottom-plate switches
PERIOD_TOLERANCE = 0.05    # phi1 falls one tclk apart, within this fraction
REPEAT_TOLERANCE = 1e-6    # input of the sample that repeats the first one, in V
MIN_WARMUP = 0.8e-6        # warm-up before the first sample, s, at any tclk


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: cannot read '{text.strip()}' as a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise InputError(f"{where}: value is not finite")
    return value


def read_values(path, names):
    if not os.path.isfile(path):
        raise InputError(f"missing {path}")
    values = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            if not equals:
                raise InputError(f"{path}:{number}: expected 'name = value'")
            values[name.strip()] = parse_number(text, f"{path}:{number}")

    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    return values


def read_parameters(path):
    values = read_values(path, PARAMETERS)
    for name in ("warmup", "samples"):
        if values[name] < 0 or not values[name].is_integer():
            raise InputError(f"{path}: {name} must be a whole number")
        values[name] = int(values[name])
    for name in ("tclk", "vdd", "vref"):
        if values[name] <= 0:
            raise InputError(f"{path}: {name} must be positive")

    # A short warm-up leaves the output common mode moving at the first sample.
    if values["warmup"] * values["tclk"] < MIN_WARMUP * (1 - 1e-6):
        raise InputError(f"{path}: a warm-up of {values['warmup']} periods of "
                         f"{values['tclk'] * 1e9:g} ns is shorter than {MIN_WARMUP * 1e6:g} us")
    return values


def read_waveforms(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise InputError(f"missing {path}")
    with open(path) as file:
        header = file.readline().split()
        missing = [name for name in columns if name not in header]
        if missing:
            raise InputError(f"{path}: missing column {', '.join(missing)}")
        index = {name: header.index(name) for name in columns}
        waves = {name: [] for name in columns}

        for number, line in enumerate(file, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise InputError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
            row = [parse_number(field, f"{path}:{number}") for field in fields]
            for name in columns:
                waves[name].append(row[index[name]])

    time = waves["time"]
    if len(time) < 2:
        raise InputError(f"{path}: fewer than two rows")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise InputError(f"{path}: time is not ascending")
    return waves


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    edges = []
    for i in range(1, len(time)):
        before, after = wave[i - 1] - level, wave[i] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            edges.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return edges


def first_after(edges, moment):
    i = bisect.bisect_right(edges, moment)
    return edges[i] if i < len(edges) else None


def value_at(time, wave, moment):
    i = bisect.bisect_left(time, moment)
    if i == 0:
        return wave[0]
    if i == len(time):
        return wave[-1]
    fraction = (moment - time[i - 1]) / (time[i] - time[i - 1])
    return wave[i - 1] + (wave[i] - wave[i - 1]) * fraction


def mean_over(time, wave, start, stop):
    inner = range(bisect.bisect_right(time, start), bisect.bisect_left(time, stop))
    points = [(start, value_at(time, wave, start))]
    points += [(time[i], wave[i]) for i in inner]
    points += [(stop, value_at(time, wave, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def find_samples(parameters, waves):
    time = waves["time"]
    half = parameters["vdd"] / 2
    tclk = parameters["tclk"]
    end = time[-1]

    phi1_falls = crossings(time, waves["phi1"], half, rising=False)
    phi2_rises = crossings(time, waves["phi2"], half, rising=True)
    phi2_falls = crossings(time, waves["phi2"], half, rising=False)

    for earlier, later in zip(phi1_falls, phi1_falls[1:]):
        if abs(later - earlier - tclk) > PERIOD_TOLERANCE * tclk:
            raise InputError(f"phi1 falls at {earlier * 1e9:.3f} and {later * 1e9:.3f} ns "
                             f"are not one tclk apart")

    samples = []
    for k, sample_time in enumerate(phi1_falls):
        next_sample = phi1_falls[k + 1] if k + 1 < len(phi1_falls) else None
        amplify_start = first_after(phi2_rises, sample_time)
        amplify_end = None if amplify_start is None else first_after(phi2_falls, amplify_start)
        if amplify_end is None or (next_sample is not None and amplify_end > next_sample):
            if next_sample is None:
                break
            raise InputError(f"no complete phi2 pulse after the phi1 fall at {sample_time * 1e9:.3f} ns")

        # The next stage's top plates open on the phi2 fall and fix the charge that
        # it holds. Its bottom-plate switches open later, and their injection moves
        # both floating plates through the top plate's parasitic without changing
        # that charge, so the residue is read across its capacitors at the phi2 fall.
        if end - amplify_end < MIN_HOLD:
            break
        if amplify_end - AVERAGE_WINDOW < time[0]:
            raise InputError(f"phi2 falls at {amplify_end * 1e9:.3f} ns, before 1 ns of data")

        def at(name, moment=amplify_end):
            return value_at(time, waves[name], moment)

        high_p, high_n = at("dp") > half, at("dn") > half
        code = {(True, False): 1, (False, False): 0, (False, True): -1}.get((high_p, high_n))

        samples.append({
            "k": k,
            "vin": at("vin", sample_time),
            "code": code,
            "vres": at("vres"),
            "vota": mean_over(time, waves["vota"], amplify_end - AVERAGE_WINDOW, amplify_end),
            "vdac": at("vdac"),
            "voutp": at("voutp"),
            "voutn": at("voutn"),
        })

    used = samples[parameters["warmup"]:]
    if len(used) < parameters["samples"]:
        raise InputError(f"{len(used)} samples after a warm-up of {parameters['warmup']}, "
                         f"expected {parameters['samples']}")
    return used


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def segment_fit(samples, vref):
    groups = {}
    for sample in samples:
        if sample["code"] is not None:
            ideal = 2 * sample["vin"] - sample["code"] * vref
            groups.setdefault(sample["code"], []).append((ideal, sample["vres"]))

    # Least squares of vres = slope * ideal + offset[D]. Raw segment means would
    # differ with no three-level error, because the finite-gain error is odd in
    # the residue. The slope is fitted about each segment's own means.
    means = {}
    variance = covariance = 0.0
    for code, points in groups.items():
        ideal_mean = sum(ideal for ideal, _ in points) / len(points)
        held_mean = sum(held for _, held in points) / len(points)
        means[code] = (ideal_mean, held_mean)
        variance += sum((ideal - ideal_mean) ** 2 for ideal, _ in points)
        covariance += sum((ideal - ideal_mean) * (held - held_mean) for ideal, held in points)
    if variance < 1e-12:
        raise InputError("no segment has two distinct residues to fit the slope")

    slope = covariance / variance
    offsets = {code: held_mean - slope * ideal_mean
               for code, (ideal_mean, held_mean) in means.items()}
    return slope, offsets


def common_mode(sample):
    return (sample["voutp"] + sample["voutn"]) / 2


# The last sample with the first one's input stands for its settled level. A
# mirrored input would not do, because a drawn core's common mode can move
# with the sign of the output.
def first_common_mode_error(samples):
    first = samples[0]
    repeats = [sample for sample in samples[1:]
               if abs(sample["vin"] - first["vin"]) <= REPEAT_TOLERANCE]
    if not repeats:
        raise InputError(f"no later sample repeats the first input of {first['vin']:.6f} V")
    return abs(common_mode(first) - common_mode(repeats[-1]))


def figures(parameters, samples):
    vref = parameters["vref"]

    for sample in samples:
        if sample["code"] is None:
            sample["err"] = None
        else:
            sample["err"] = sample["vres"] - (2 * sample["vin"] - sample["code"] * vref)
    errors = [sample["err"] for sample in samples if sample["err"] is not None]
    if not errors:
        raise InputError("no sample has a valid code")

    # One constant offset, the midrange, minimises the largest distance
    offset = (max(errors) + min(errors)) / 2
    for sample in samples:
        if sample["err"] is not None:
            sample["distance"] = abs(sample["err"] - offset)
    # The range check also takes off the offset, so a full-scale sample is judged by
    # its error and not by the constant that the later stages correct.
    bad = [sample for sample in samples
           if sample["err"] is None or sample["distance"] > vref / 64
           or abs(sample["vres"] - offset) > vref]

    result = [
        ("residue_err_mv", 1e3 * max(abs(err - offset) for err in errors)),
        ("offset_mv", 1e3 * offset),
        ("bad_samples", len(bad)),
        ("samples", len(samples)),
    ]

    slope, offsets = segment_fit(samples, vref)
    for code, label in ((1, "p"), (0, "z"), (-1, "m")):
        if code in offsets:
            result.append((f"seg_offset_{label}_mv", 1e3 * offsets[code]))
    result.append(("seg_spread_mv", 1e3 * (max(offsets.values()) - min(offsets.values()))))
    result.append(("seg_slope", slope))
    result.append(("cm_first_err_mv", 1e3 * first_common_mode_error(samples)))

    vdac = [sample["vdac"] for sample in samples]
    hold = [sample["vres"] - sample["vota"] for sample in samples]
    common = [common_mode(sample) for sample in samples]
    voutp = [sample["voutp"] for sample in samples]
    voutn = [sample["voutn"] for sample in samples]
    result += [
        ("vdac_min_mv", 1e3 * min(vdac)),
        ("vdac_max_mv", 1e3 * max(vdac)),
        ("hold_spread_mv", 1e3 * (max(hold) - min(hold))),
        ("out_cm_mv", 1e3 * sum(common) / len(common)),
        ("voutp_min_v", min(voutp)),
        ("voutp_max_v", max(voutp)),
        ("voutn_min_v", min(voutn)),
        ("voutn_max_v", max(voutn)),
    ]
    return offset, result


def write_samples(path, samples, offset):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["k", "vin_v", "code", "vres_v", "err_mv"])
        for sample in samples:
            valid = sample["err"] is not None
            writer.writerow([
                sample["k"],
                f"{sample['vin']:.9f}",
                sample["code"] if valid else "x",
                f"{sample['vres']:.9f}",
                f"{1e3 * (sample['err'] - offset):.6f}" if valid else "nan",
            ])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        parameters = read_parameters(os.path.join(folder, "ramp.par"))
        waves = read_waveforms(os.path.join(folder, "ramp.dat"))
        samples = find_samples(parameters, waves)
        offset, result = figures(parameters, samples)
        write_samples(os.path.join(folder, "samples.csv"), samples, offset)
    except (InputError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    for name, value in result:
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_v") or name == "seg_slope":
            print(f"{name} = {value:.6f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
