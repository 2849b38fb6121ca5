# ------------------------------------------------------------------------------
# icarus.py    Runs the stage model over a list of input levels
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import compare
from parameters import MeasurementError

MODEL = Path(__file__).resolve().parent


def run_model(folder, levels, values, tclk, codes=None):
    """Model residues for each level, at the given codes or at the model's own."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    inputs, outputs = folder / "inputs.txt", folder / "outputs.txt"
    forced = codes if codes is not None else [0] * len(levels)
    if len(forced) != len(levels):
        raise MeasurementError(f"{len(forced)} codes for {len(levels)} levels")
    inputs.write_text("".join(f"{level:.9f} {code}\n" for level, code in zip(levels, forced)))
    if outputs.exists():
        outputs.unlink()

    overrides = [f"-Preplay_tb.TCLK_NS={tclk * 1e9:.12g}"]
    overrides += [f"-Preplay_tb.{name}={value:.12g}" for name, value in values.items()]
    build = ["iverilog", "-g2012", "-o", str(folder / "replay.vvp"), *overrides,
             str(MODEL / "replay_tb.sv"), str(MODEL / "stage_model.sv")]
    run = ["vvp", "-n", str(folder / "replay.vvp"), f"+inputs={inputs}", f"+outputs={outputs}"]
    if codes is None:
        run.append("+own_code")

    with open(folder / "replay.log", "w") as log:
        for command in (build, run):
            log.write(" ".join(command) + "\n")
            log.flush()
            try:
                result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise MeasurementError(f"{command[0]} is not installed")
            if result.returncode != 0:
                raise MeasurementError(f"{command[0]} failed, see {folder / 'replay.log'}")

    rows = compare.read_replay(outputs)
    if len(rows) != len(levels):
        raise MeasurementError(f"the model gave {len(rows)} samples for {len(levels)} levels")
    return rows
