from pathlib import Path

import numpy as np
import pytest

import harmonic
from measure import read_wrdata

CASE = Path(__file__).resolve().parent / "cases" / "harmonic_1000.txt"
NAMES = [f"v({name})" for name in harmonic.SAVED]
RELEASE = 6.3e-9
BIAS = {band: (1.2, 0.4) for band in range(4)}
PERIOD = 1e-9


def waves():
    return read_wrdata(CASE, NAMES)


def test_flag_with_no_lock():
    outcome = harmonic.analyse(waves(), RELEASE, 1.8, "oor_hi", BIAS, PERIOD)
    assert [(entry["cycle"], entry["state"], entry["band"], entry["code"]) for entry in outcome["decisions"]] == [
        (6, "band", 2, 54), (8, "band", 1, 54), (10, "check", 0, 0)]
    assert all(entry["decided"] for entry in outcome["decisions"])
    assert all(entry["late"] == [True] * 4 and entry["early"] == [False] * 4 for entry in outcome["decisions"])
    assert outcome["band"] == 0
    assert outcome["flag"] and not outcome["lock"]
    assert (outcome["oor_hi"], outcome["oor_lo"]) == (True, False)
    assert outcome["flag_cycle"] == 11
    assert outcome["monitor_open_cycle"] == 1
    assert [entry["tap8"] for entry in outcome["decisions"]] == pytest.approx([1.6, 1.6, np.inf])
    assert outcome["wrong"] == 0
    assert outcome["decisions"][0]["bias_error"] == pytest.approx(0.03, abs=1e-6)
    assert outcome["decisions"][1]["bias_error"] == pytest.approx(0.0, abs=1e-6)


def test_other_flag_expected():
    outcome = harmonic.analyse(waves(), RELEASE, 1.8, "oor_lo", BIAS, PERIOD)
    assert not outcome["flag"]
    assert outcome["wrong"] == 1


def test_lock_claimed():
    data = waves()
    t, v = data["v(lock)"]
    data["v(lock)"] = (t, np.where((t > 50e-9) & (t < 60e-9), 1.8, v))
    outcome = harmonic.analyse(data, RELEASE, 1.8, "oor_hi", BIAS, PERIOD)
    assert outcome["lock"]
    assert outcome["wrong"] == 1


def test_flag_dropped_before_the_end():
    data = waves()
    t, v = data["v(oor_hi)"]
    data["v(oor_hi)"] = (t, np.where(t > 150e-9, 0.0, v))
    assert harmonic.analyse(data, RELEASE, 1.8, "oor_hi", BIAS, PERIOD)["wrong"] == 1


def test_early_tap_read():
    data = waves()
    t, v = data["v(up8)"]
    data["v(up8)"] = (t, np.where((t > 42e-9) & (t < 60e-9), 0.0, v))
    entry = harmonic.analyse(data, RELEASE, 1.8, "oor_hi", BIAS, PERIOD)["decisions"][0]
    assert entry["early"][3] and entry["late"][3]
    assert not entry["decided"]


def test_missing_vector():
    data = waves()
    del data["v(lock)"]
    with pytest.raises(ValueError):
        harmonic.analyse(data, RELEASE, 1.8, "oor_hi", BIAS, PERIOD)


def test_too_short_a_run():
    data = {name: (t[t < 40e-9], v[t < 40e-9]) for name, (t, v) in waves().items()}
    with pytest.raises(ValueError):
        harmonic.analyse(data, RELEASE, 1.8, "oor_hi", BIAS, PERIOD)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(CASE.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(ValueError):
        read_wrdata(path, NAMES)
