# ------------------------------------------------------------------------------
# test_netlists.py    Replica fingers against the OTA fingers they copy
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bias device group and the OTA group whose fingers it must repeat
REPLICAS = {
    "xr0": "xm0", "xr1a": "xm1a", "xr1b": "xm1b", "xr13": "xm13", "xr3b": "xm3b",
    "xr11a": "xm11a", "xr3c": "xm3c", "xr11b": "xm11b", "xr3a": "xm3a", "xr9": "xm9",
    "xr7": "xm7", "xr5": "xm5", "xn6": "xm3c", "xn7": "xm11b",
}

# devices that use the finger of a core group without copying its count
SAME_FINGER = {"xp1": "xm0", "xp4": "xm7", "xn5": "xm9"}

# power-down switches of bias, which copy no core device
POWER_DOWN = {"xpdn", "xpdp", "xsw_ref", "xsw_tail", "xsw_vbp", "xsw_vbpc", "xsw_vcmb",
              "xsw_vbnc", "xsw_vbdc"}

FINGER = re.compile(r"^(x\w+?)_(\d+)$")


class NetlistError(Exception):
    pass


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0].lower()] = (model, sizes)
    return found


def groups(text):
    """Fingers of each device, by group name and finger number."""
    found = {}
    for name, device in devices(text).items():
        match = FINGER.match(name)
        if match is None:
            continue
        found.setdefault(match.group(1), {})[int(match.group(2))] = device
    return found


def mismatches(bias_text, ota_text):
    bias, ota = groups(bias_text), groups(ota_text)
    found = []
    for copy, original in REPLICAS.items():
        if copy not in bias or original not in ota:
            raise NetlistError(f"no fingers for {copy if copy not in bias else original}")
        if sorted(bias[copy]) != sorted(ota[original]):
            found.append((copy, original, "count"))
            continue
        found += [(f"{copy}_{k}", f"{original}_{k}", "size")
                  for k in sorted(bias[copy]) if bias[copy][k] != ota[original][k]]
    for device, original in SAME_FINGER.items():
        if device not in bias or original not in ota:
            raise NetlistError(f"no fingers for {device if device not in bias else original}")
        unit = ota[original][1]
        found += [(f"{device}_{k}", f"{original}_1", "size")
                  for k, finger in sorted(bias[device].items()) if finger != unit]
    return found


def read(name):
    return (ROOT / "spice" / name).read_text()


def test_replicas_repeat_the_ota_fingers():
    assert mismatches(read("bias.sp"), read("irfc_ota.sp")) == []


def test_every_core_device_is_fingered():
    text = read("irfc_ota.sp")
    unfingered = [name for name in devices(text) if FINGER.match(name) is None
                  and not devices(text)[name][0].endswith("cap_mim_m3_1")]
    assert unfingered == []


def test_a_resized_ota_finger_is_caught():
    original = "xm9_3   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5"
    ota = read("irfc_ota.sp").replace(original, original.replace("w=3.75", "w=6"))
    assert ota != read("irfc_ota.sp")
    assert mismatches(read("bias.sp"), ota) == [("xr9_3", "xm9_3", "size")]


def test_a_finger_of_other_length_is_caught():
    original = "xp4_2 pctop pctop vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1"
    bias = read("bias.sp").replace(original, original.replace("l=1", "l=0.5"))
    assert bias != read("bias.sp")
    assert mismatches(bias, read("irfc_ota.sp")) == [("xp4_2", "xm7_1", "size")]


def test_a_missing_finger_is_caught():
    ota = "\n".join(line for line in read("irfc_ota.sp").splitlines()
                    if not line.startswith("xm3a_10 "))
    assert ("xr3a", "xm3a", "count") in mismatches(read("bias.sp"), ota)


def test_a_missing_replica_fails():
    bias = "\n".join(line for line in read("bias.sp").splitlines()
                     if not line.startswith("xr7_"))
    with pytest.raises(NetlistError):
        mismatches(bias, read("irfc_ota.sp"))


def test_power_down_switches_stay_out_of_the_replicas():
    text = read("bias.sp")
    gated = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[2] in ("pd", "pdb"):
            gated.add(words[0].lower())
    assert gated == POWER_DOWN
    assert set(devices(text)) >= POWER_DOWN
    assert [name for name in POWER_DOWN if FINGER.match(name)] == []
