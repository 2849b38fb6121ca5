# ------------------------------------------------------------------------------
# compare.py    Model residue and codes against the transistor ramp
# ------------------------------------------------------------------------------

from parameters import MeasurementError, finite

CODE_MARGIN = 2e-3         # codes are compared only this far from a threshold, V
INPUT_MATCH = 1e-9         # replayed input against the transistor input, V


def read_replay(path):
    """Lines of 'index vin own_code forced_code vres' from replay_tb."""
    rows = []
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as problem:
        raise MeasurementError(f"cannot read {path}: {problem.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise MeasurementError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        where = f"{path}:{number}"
        try:
            own, forced = int(fields[2]), int(fields[3])
        except ValueError:
            raise MeasurementError(f"{where}: unreadable code")
        if own not in (-1, 0, 1) or forced not in (-1, 0, 1):
            raise MeasurementError(f"{where}: code out of range")
        rows.append({"vin": finite(fields[1], where), "own_code": own, "code": forced,
                     "vres": finite(fields[4], where)})
    return rows


def pair_up(transistor, model):
    if len(transistor) != len(model):
        raise MeasurementError(f"{len(model)} model samples for {len(transistor)} transistor samples")
    if not transistor:
        raise MeasurementError("no samples to compare")
    for k, (ours, theirs) in enumerate(zip(transistor, model)):
        if abs(ours["vin"] - theirs["vin"]) > INPUT_MATCH or ours["code"] != theirs["code"]:
            raise MeasurementError(f"sample {k}: the model replayed another input or code")
    return list(zip(transistor, model))


def residue_difference(pairs):
    """Largest distance after the one offset that minimises it, and that offset."""
    differences = [ours["vres"] - theirs["vres"] for ours, theirs in pairs]
    if not differences:
        raise MeasurementError("no samples to compare")
    offset = (max(differences) + min(differences)) / 2
    return max(abs(d - offset) for d in differences), offset


def code_mismatches(pairs, thresholds, margin=CODE_MARGIN):
    """Samples clear of both thresholds whose codes differ, and how many were compared."""
    compared = mismatched = 0
    for ours, theirs in pairs:
        if min(abs(ours["vin"] - level) for level in thresholds) <= margin:
            continue
        compared += 1
        if theirs["own_code"] != ours["code"]:
            mismatched += 1
    return mismatched, compared
