# ------------------------------------------------------------------------------
# parameters.py    Model parameters from the block simulations
# ------------------------------------------------------------------------------

import json
import math
import re

import numpy as np

GAIN_SPAN = 0.9            # output range of the gain fit, V differential
GAIN_DEGREE = 9            # polynomial degree of the OTA input against output
GAIN_POINTS = 20           # fewest sweep points inside that range
LINEAR_STEP = 0.25         # largest output step, V, taken as free of slewing
BAND_WIDE = 1e-2           # tau is the time between the last exits from these
BAND_NARROW = 1e-3         # error bands, in fractions of the step, over ln 10
SETTLED_NS = 5.0           # the narrow band must hold this long before phi2 falls
SLEW_FROM = 0.2            # slew is the mean slope between these fractions of
SLEW_TO = 0.6              # the step
BEFORE_NS = 0.5            # start level is read this long before the phi2 rise

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: cannot read '{text}' as a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: value is not finite")
    return value


def read_figures(text, names, where):
    """Values printed as 'name = number'; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = finite(match.group(2), where)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{where}: no value for {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as problem:
        raise MeasurementError(f"cannot read {path}: {problem.strerror}")
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        rows.append([finite(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in columns}


# ------------------------------------------------------------------------------
# Open-loop gain
# ------------------------------------------------------------------------------
# The OTA needs vi = vo (1 + d1 vo + ... + d8 vo^8) / A0 across its inputs to
# hold vo, which is the large-signal gain A0 / (1 + d1 vo + ...). The fit takes
# vi against vo, so each point weighs the same in output. Below degree 9 the
# knee of the slow hot corner leaves over 1 dB of error in the gain figures.

def fit_gain(vi, vo, span=GAIN_SPAN):
    vi, vo = np.asarray(vi, float), np.asarray(vo, float)
    if vi.shape != vo.shape:
        raise MeasurementError("gain fit: input and output differ in length")
    if np.any(np.diff(vo) <= 0) or np.any(np.diff(vi) <= 0):
        raise MeasurementError("gain fit: the transfer is not rising in both input and output")
    if vo.min() > -span or vo.max() < span:
        raise MeasurementError(f"gain fit: the output does not span +-{span} V")

    inside = np.abs(vo) <= span
    if inside.sum() < GAIN_POINTS:
        raise MeasurementError(f"gain fit: {inside.sum()} points within +-{span} V, "
                               f"fewer than {GAIN_POINTS}")
    coefficients = np.polynomial.polynomial.polyfit(vo[inside], vi[inside], GAIN_DEGREE)
    offset, slope = coefficients[0], coefficients[1]
    if slope <= 0:
        raise MeasurementError("gain fit: no positive gain at mid-scale")
    fitted = np.polynomial.polynomial.polyval(vo[inside], coefficients)
    return {
        "gain_mid": float(1.0 / slope),
        "droop": [float(c / slope) for c in coefficients[2:]],
        "input_offset": float(offset),
        "fit_error": float(np.max(np.abs(fitted - vi[inside]))),
    }


def ota_input(gain, v):
    droop = sum(d * v ** k for k, d in enumerate(gain["droop"], 1))
    return v * (1 + droop) / gain["gain_mid"]


def incremental_gain(gain, v):
    droop = sum((k + 1) * d * v ** k for k, d in enumerate(gain["droop"], 1))
    return gain["gain_mid"] / (1 + droop)


def full_scale_gain(gain, level=0.8):
    """The lower incremental gain of the two output extremes."""
    return min(incremental_gain(gain, level), incremental_gain(gain, -level))


def gain_db(value):
    return 20 * math.log10(value)


# ------------------------------------------------------------------------------
# Feedback network
# ------------------------------------------------------------------------------

def feedback(cs, cf, ctop, cin):
    """Cs/Cf and the top plate's other capacitance over Cf, from values in fF."""
    for name, value in (("cs", cs), ("cf", cf), ("ctop", ctop), ("cin", cin)):
        if not value > 0:
            raise MeasurementError(f"feedback: {name} must be positive, got {value}")
    wiring = ctop - cs - cf
    if wiring < 0:
        raise MeasurementError(f"feedback: the top plate's {ctop} fF is less than Cs + Cf")
    ratio = cs / cf
    parasitic = (wiring + cin) / cf
    return {"cap_ratio": ratio, "cap_parasitic": parasitic,
            "beta": 1.0 / (1.0 + ratio + parasitic)}


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def edges(time, wave, level, rising):
    found = []
    above = wave >= level
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        if above[i + 1] == rising:
            t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def amplify_windows(time, phi2, vdd):
    rises = edges(time, phi2, vdd / 2, rising=True)
    falls = edges(time, phi2, vdd / 2, rising=False)
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            windows.append((rise, later[0]))
    return windows


def band_exit(grid, error, band):
    """Time after which the error stays within the band, interpolated."""
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return grid[0]
    last = outside[-1]
    if last + 1 >= grid.size:
        raise MeasurementError(f"step: the output does not settle within {band * 1e3:.3f} mV")
    e0, e1 = error[last], error[last + 1]
    return grid[last] + (grid[last + 1] - grid[last]) * (e0 - band) / (e0 - e1)


def step_response(time, wave, start, stop, tail=True, dt=0.05e-9):
    """Step, slew, time constant and tail amplitude of one amplify phase.

    The output moves from its level before the phi2 rise to its level at the
    end of phi2. Tau and the tail come from the last exits from two error bands,
    which hold when the output rings or overshoots on its way.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    grid = np.arange(start, stop, dt)
    if grid.size < 100:
        raise MeasurementError("step: amplify phase shorter than 5 ns")
    if time[0] > start - BEFORE_NS * 1e-9 or time[-1] < stop:
        raise MeasurementError("step: the waveform does not cover the amplify phase")
    values = np.interp(grid, time, wave)

    # The feedback switches kick the output as phi2 rises, so the start level is
    # read in the gap before it.
    initial = float(np.interp(start - BEFORE_NS * 1e-9, time, wave))
    final = values[-int(1e-9 / dt):].mean()
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasurementError("step: the output moved by less than 1 mV")
    direction = 1.0 if step > 0 else -1.0
    moved = direction * (values - initial)

    # Slew is taken after the last rise through SLEW_FROM, because the output
    # first kicks the wrong way when the feedback switches close.
    fraction = moved / abs(step)
    above = np.nonzero(fraction >= SLEW_TO)[0]
    if above.size == 0:
        raise MeasurementError("step: the output never reached 60% of its step")
    late = above[0]
    below = np.nonzero(fraction[:late] < SLEW_FROM)[0]
    if below.size == 0:
        raise MeasurementError("step: the output started above 20% of its step")
    early = below[-1]
    t_from = np.interp(SLEW_FROM, fraction[early:early + 2], grid[early:early + 2])
    t_to = np.interp(SLEW_TO, fraction[late - 1:late + 1], grid[late - 1:late + 1])
    slew = (SLEW_TO - SLEW_FROM) * abs(step) / (t_to - t_from)
    if not tail:
        return {"step": float(step), "slew": float(slew)}

    # settling bands
    error = np.abs(values - final) / abs(step)
    wide = band_exit(grid - start, error, BAND_WIDE)
    narrow = band_exit(grid - start, error, BAND_NARROW)
    if narrow > stop - start - SETTLED_NS * 1e-9:
        raise MeasurementError(f"step: the output does not settle within "
                               f"{BAND_NARROW * abs(step) * 1e3:.3f} mV before phi2 falls")
    if narrow <= wide:
        raise MeasurementError("step: the error bands give no settling time constant")
    tau = (narrow - wide) / math.log(BAND_WIDE / BAND_NARROW)

    # error amplitude at the phi2 rise, extrapolated back along the tail
    amplitude = BAND_WIDE * abs(step) * math.exp(wide / tau)
    return {"step": float(step), "slew": float(slew), "tau": float(tau),
            "amplitude": float(amplitude)}


def settling_delay(amplitude, step, tau, slew):
    """Start delay that puts the model's settling tail on the measured one.

    For a linear step the error is |step| exp(-(t - delay) / tau). A slewing
    step first closes |step| - slew tau at the slew rate.
    """
    size = abs(step)
    linear_span = slew * tau
    if size <= linear_span:
        return tau * math.log(amplitude / size)
    slew_time = (size - linear_span) / slew
    return tau * math.log(amplitude / linear_span) - slew_time


def settling(responses):
    """Tau and delay from the linear steps, slew from the slowest slewing one."""
    linear = [r for r in responses if abs(r["step"]) <= LINEAR_STEP]
    slewing = [r for r in responses if abs(r["step"]) > LINEAR_STEP]
    if not linear or not slewing:
        raise MeasurementError("settling: needs steps both below and above "
                               f"{LINEAR_STEP} V")
    tau = sum(r["tau"] for r in linear) / len(linear)
    slew = min(r["slew"] for r in slewing)
    delays = [settling_delay(r["amplitude"], r["step"], tau, slew) for r in linear]
    return {"tau": tau, "slew": slew, "delay": sum(delays) / len(delays)}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

MODEL_PARAMETERS = ("VREF", "CAP_RATIO", "CAP_PARASITIC", "GAIN_MID",
                    *(f"DROOP_{k}" for k in range(1, GAIN_DEGREE)),
                    "TAU_NS", "SLEW_V_PER_NS", "DELAY_NS", "THR_HI", "THR_LO")


def model_parameters(vref, network, gain, timing, thresholds):
    values = {
        "VREF": vref,
        "CAP_RATIO": network["cap_ratio"],
        "CAP_PARASITIC": network["cap_parasitic"],
        "GAIN_MID": gain["gain_mid"],
        "TAU_NS": timing["tau"] * 1e9,
        "SLEW_V_PER_NS": timing["slew"] * 1e-9,
        "DELAY_NS": timing["delay"] * 1e9,
        "THR_HI": thresholds["thr_hi"],
        "THR_LO": thresholds["thr_lo"],
    }
    for k, value in enumerate(gain["droop"], 1):
        values[f"DROOP_{k}"] = value
    return values


def write_parameters(path, corner, values):
    with open(path, "w") as file:
        json.dump({"corner": corner, "parameters": values}, file, indent=2, sort_keys=True)
        file.write("\n")


def read_parameters(path):
    try:
        with open(path) as file:
            content = json.load(file)
    except OSError as problem:
        raise MeasurementError(f"cannot read {path}: {problem.strerror}")
    except json.JSONDecodeError as problem:
        raise MeasurementError(f"{path}: not JSON ({problem.msg})")
    values = content.get("parameters") if isinstance(content, dict) else None
    if not isinstance(values, dict):
        raise MeasurementError(f"{path}: no parameters")
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    for name in MODEL_PARAMETERS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not a finite number")
    return content.get("corner", ""), {name: float(values[name]) for name in MODEL_PARAMETERS}
