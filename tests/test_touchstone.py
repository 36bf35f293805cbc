import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
import touchstone  # noqa: E402


def test_port_voltages_give_the_two_port():
    # a matched 6 dB attenuator forward and 20 dB isolation back, port 2 reflecting -0.2
    forward = np.array([[1.0 + 0j, 0.5 + 0j]])
    reverse = np.array([[0.1 + 0j, 0.8 + 0j]])
    s = touchstone.two_port(forward, reverse)
    assert s[0, 0, 0] == pytest.approx(0)
    assert s[0, 1, 0] == pytest.approx(0.5)
    assert s[0, 0, 1] == pytest.approx(0.1)
    assert s[0, 1, 1] == pytest.approx(-0.2)


def test_codes_out_of_range_fail(monkeypatch):
    monkeypatch.setenv("TOUCHSTONE_SKEW", "8")
    with pytest.raises(measure.MeasureError):
        touchstone.codes()


def test_nominal_codes_by_default(monkeypatch):
    for name in ("TOUCHSTONE_TRIM", "TOUCHSTONE_SKEW", "TOUCHSTONE_GAIN"):
        monkeypatch.delenv(name, raising=False)
    assert touchstone.codes() == (16, 3, 1.0)
