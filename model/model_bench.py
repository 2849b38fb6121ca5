# ------------------------------------------------------------------------------
# model_bench.py    Behavioural model against the transistor ramp
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "scripts")]

import compare
import icarus
import parameters
import residue
from gen_ramp import BEGIN, EDGE, END, VCM
from parameters import MeasurementError

VREF = 0.8
COMP_STEPS = 10            # bisection steps over each 100 mV bracket, to 0.05 mV

# Step run: warm-up periods at zero, then two inputs whose residues settle
# linearly and two near full scale that slew.
STEP_WARMUP = [0.0, 0.0, 0.0]
LINEAR_LEVELS = [0.1, -0.1]
SLEWING_LEVELS = [0.78, -0.78]
STEP_LEVELS = LINEAR_LEVELS + SLEWING_LEVELS


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def compose(text, context):
    """The deck with the corner's header, netlist and supply after its title line."""
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    head = [
        lines[0],
        f'.include "{context["header"]}"',
        f'.include "{context["netlist"]}"',
        f".param vdd={context['vdd']}",
    ]
    return "\n".join(head + lines[1:]) + "\n"


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise BenchError(f"{where}: expected one '{old.strip()}'")
    return text.replace(old, new)


def step_input(levels):
    # Each level starts 5% into the p1 of its own period. The ramp changes its
    # input in the middle of p2, where the 12 fF from each input to the bottom
    # plates of the extracted mdac kicks the output by several mV, and that
    # kick would read as a slow settling tail.
    def source(name, node, sign):
        values = [VCM + sign * level / 2 for level in levels]
        lines = [f"{name} {node} 0 pwl(", f"+ 0 {values[0]:.7f}"]
        for n in range(1, len(values)):
            lines.append(f"+ {{tstart+{n}.05*tclk}} {values[n - 1]:.7f} "
                         f"{{tstart+{n}.05*tclk+{EDGE}}} {values[n]:.7f}")
        lines.append("+ )")
        return lines

    block = [BEGIN, f".param periods={len(levels)} warmup={len(STEP_WARMUP)} "
                    f"samples={len(levels) - len(STEP_WARMUP)}"]
    return block + source("vinp_src", "vinp_s", +1) + source("vinn_src", "vinn_s", -1) + [END]


def step_deck(ramp_text):
    lines = ramp_text.splitlines()
    try:
        start, stop = lines.index(BEGIN), lines.index(END)
    except ValueError:
        raise BenchError("benches/ramp.sp: no generated input block")
    lines[start:stop + 1] = step_input(STEP_WARMUP + STEP_LEVELS)
    return "\n".join(lines) + "\n"


def comp_deck(comp_text):
    return replace_once(comp_text, "let steps      = 12", f"let steps      = {COMP_STEPS}",
                        "benches/comp.sp")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {folder / (name + '.log')}")
    return text


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def measure_network(folder, context):
    text = simulate(folder / "caps", "caps_ac",
                    compose((ROOT / "model" / "caps_ac.sp").read_text(), context))
    caps = parameters.read_figures(text, ("cs_ff", "cf_ff", "ctop_ff"), "caps_ac")

    text = simulate(folder / "ota", "ota_open",
                    compose((ROOT / "model" / "ota_open.sp").read_text(), context))
    cin = parameters.read_figures(text, ("cin_ff",), "ota_open")["cin_ff"]
    table = parameters.read_table(folder / "ota" / "ota_open.dat", ("vi", "vo"))
    gain = parameters.fit_gain(table["vi"], table["vo"])

    network = parameters.feedback(caps["cs_ff"], caps["cf_ff"], caps["ctop_ff"], cin)
    network["cin_ff"] = cin
    return network, gain


def measure_thresholds(folder, context):
    deck = comp_deck((ROOT / "benches" / "comp.sp").read_text())
    text = simulate(folder / "comp", "comp", compose(deck, context))
    # thr_err_mv is printed only when the search saw clean decisions on both sides
    figures = parameters.read_figures(text, ("thr_hi_mv", "thr_lo_mv", "thr_err_mv"), "comp")
    return {"thr_hi": figures["thr_hi_mv"] * 1e-3, "thr_lo": figures["thr_lo_mv"] * 1e-3}


def measure_settling(folder, context):
    deck = step_deck((ROOT / "benches" / "ramp.sp").read_text())
    simulate(folder / "step", "step", compose(deck, context))
    waves = parameters.read_table(folder / "step" / "ramp.dat", ("time", "phi2", "vota"))
    windows = parameters.amplify_windows(waves["time"], waves["phi2"], context["vdd"])
    wanted = len(STEP_WARMUP) + len(STEP_LEVELS)
    if len(windows) < wanted:
        raise MeasurementError(f"step: {len(windows)} amplify phases, expected {wanted}")
    # After slewing the output overshoots, so only the linear steps give tau.
    responses = [parameters.step_response(waves["time"], waves["vota"], rise, fall,
                                          tail=level in LINEAR_LEVELS)
                 for level, (rise, fall) in zip(STEP_LEVELS, windows[len(STEP_WARMUP):wanted])]
    return parameters.settling(responses)


def transistor_ramp(folder, context):
    deck = compose((ROOT / "benches" / "ramp.sp").read_text(), context)
    simulate(folder / "ramp", "ramp", deck)
    ramp_parameters = residue.read_parameters(str(folder / "ramp" / "ramp.par"))
    waves = residue.read_waveforms(str(folder / "ramp" / "ramp.dat"))
    return ramp_parameters, residue.find_samples(ramp_parameters, waves)


def write_samples(path, pairs, offset):
    with open(path, "w") as file:
        file.write("vin_v,code,model_code,vres_v,model_vres_v,diff_mv\n")
        for ours, theirs in pairs:
            difference = 1e3 * (ours["vres"] - theirs["vres"] - offset)
            file.write(f"{ours['vin']:.9f},{ours['code']},{theirs['own_code']},{ours['vres']:.9f},"
                       f"{theirs['vres']:.9f},{difference:.6f}\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": vdd,
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def run():
    context = environment()
    folder = context["folder"]

    network, gain = measure_network(folder, context)
    thresholds = measure_thresholds(folder, context)
    timing = measure_settling(folder, context)
    ramp_parameters, samples = transistor_ramp(folder, context)

    values = parameters.model_parameters(VREF, network, gain, timing, thresholds)
    parameters.write_parameters(folder / "parameters.json", context["corner"], values)

    valid = [s for s in samples if s["code"] is not None]
    model = icarus.run_model(folder / "replay", [s["vin"] for s in valid], values,
                             ramp_parameters["tclk"], codes=[s["code"] for s in valid])
    pairs = compare.pair_up(valid, model)
    difference, offset = compare.residue_difference(pairs)
    write_samples(folder / "model_samples.csv", pairs, offset)
    mismatches, compared = compare.code_mismatches(
        pairs, (thresholds["thr_hi"], thresholds["thr_lo"]))

    fs_gain = parameters.full_scale_gain(gain)
    return [
        ("gain_mid_db", f"{parameters.gain_db(gain['gain_mid']):.3f}"),
        ("gain_fs_db", f"{parameters.gain_db(fs_gain):.3f}"),
        ("gain_fit_err_uv", f"{gain['fit_error'] * 1e6:.4f}"),
        ("cin_ff", f"{network['cin_ff']:.2f}"),
        ("cap_ratio", f"{network['cap_ratio']:.6f}"),
        ("feedback", f"{network['beta']:.5f}"),
        ("tau_ns", f"{timing['tau'] * 1e9:.4f}"),
        ("slew_v_per_us", f"{timing['slew'] * 1e-6:.2f}"),
        ("delay_ns", f"{timing['delay'] * 1e9:.4f}"),
        ("thr_hi_mv", f"{thresholds['thr_hi'] * 1e3:.4f}"),
        ("thr_lo_mv", f"{thresholds['thr_lo'] * 1e3:.4f}"),
        ("invalid_codes", f"{len(samples) - len(valid)}"),
        ("codes_compared", f"{compared}"),
        ("code_mismatches", f"{mismatches}"),
        ("model_offset_mv", f"{offset * 1e3:.4f}"),
        ("residue_diff_mv", f"{difference * 1e3:.4f}"),
    ]


def main():
    try:
        figures = run()
    except (BenchError, MeasurementError, residue.InputError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
