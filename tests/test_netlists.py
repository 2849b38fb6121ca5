# ------------------------------------------------------------------------------
# test_netlists.py    Replica devices against the OTA devices they copy
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bias device and the OTA device whose size it must repeat
REPLICAS = {
    "xr0": "xm0", "xr1a": "xm1a", "xr1b1": "xm1b1", "xr1b2": "xm1b2", "xr1b3": "xm1b3",
    "xr3b": "xm3b", "xr11a": "xm11a", "xr3c": "xm3c", "xr11b": "xm11b", "xr3a": "xm3a",
    "xr9": "xm9", "xr7": "xm7", "xr5": "xm5", "xn6": "xm3c", "xn7": "xm11b",
}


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


def mismatches(bias_text, ota_text):
    bias, ota = devices(bias_text), devices(ota_text)
    return [(copy, original) for copy, original in REPLICAS.items()
            if bias[copy] != ota[original]]


def read(name):
    return (ROOT / "spice" / name).read_text()


def test_replicas_repeat_the_ota_sizes():
    assert mismatches(read("bias.sp"), read("irfc_ota.sp")) == []


def test_a_resized_ota_device_is_caught():
    ota = read("irfc_ota.sp").replace(
        "xm9  outn vbnc x1 vss sky130_fd_pr__nfet_01v8 w=24 l=1",
        "xm9  outn vbnc x1 vss sky130_fd_pr__nfet_01v8 w=12 l=1")
    assert ota != read("irfc_ota.sp")
    assert mismatches(read("bias.sp"), ota) == [("xr9", "xm9")]


def test_a_missing_replica_fails():
    bias = "\n".join(line for line in read("bias.sp").splitlines()
                     if not line.startswith("xr7 "))
    with pytest.raises(KeyError):
        mismatches(bias, read("irfc_ota.sp"))
