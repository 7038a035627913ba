from pathlib import Path

import pytest

from enkamp import MeasurementError
from enkamp.pex import merge, number, parse_mos

CASES = Path(__file__).parent / "cases" / "pex"


def merged_lines():
    return merge((CASES / "pair.spice").read_text().splitlines(keepends=True))


def test_twelve_fingers_become_two_cells():
    devices = [parse_mos(line) for line in merged_lines()]
    devices = [device for device in devices if device]
    assert len(devices) == 2
    for _, drain, gate, source, body, model, params in devices:
        assert (drain, gate, source, body) == ("d", "g", "s", "vss")
        assert number(params["w"]) == pytest.approx(30e-6)
        assert params["ng"] == "6"
        # the reversed finger's drain area is counted on the drain side
        assert number(params["ad"]) == pytest.approx(6e-12)
        assert number(params["as"]) == pytest.approx(12e-12)
        assert number(params["pd"]) == pytest.approx(30e-6)
        assert number(params["ps"]) == pytest.approx(36e-6)


def test_dummy_dropped_and_other_elements_kept():
    text = "".join(merged_lines())
    assert "vss vss vss vss" not in text
    assert "X13 g s vss rppd" in text
    assert "Cw0 d vss 3.5e-14" in text
    assert text.rstrip().endswith(".ends")


def test_number_suffixes():
    assert number("1.7p") == pytest.approx(1.7e-12)
    assert number("10.68u") == pytest.approx(10.68e-6)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasurementError):
        number("5 um")


def test_garbled_parameter_fails():
    lines = ["X1 d g s vss sg13_hv_nmos w=5u l=0.45u ad\n", ".ends\n"]
    with pytest.raises(MeasurementError, match="unparsed"):
        merge(lines)


def test_missing_ends_fails():
    lines = (CASES / "pair.spice").read_text().splitlines(keepends=True)[:-1]
    with pytest.raises(MeasurementError, match=".ends"):
        merge(lines)
