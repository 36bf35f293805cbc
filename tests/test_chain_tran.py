import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import chain_tran  # noqa: E402
import measure  # noqa: E402


def test_drift_is_against_the_first_window():
    # The transient reads 0.1 dB low everywhere, and the third window 0.05 dB higher than that.
    reference = [2.0, 2.0 * 1j, 1.5, -1.0]
    transient = [value * 10 ** (offset / 20) for value, offset in zip(reference, (-0.1, -0.1, -0.05, -0.12))]
    drift = chain_tran.vga_drifts(transient, reference)
    assert drift[0] == 0
    assert drift[1] == pytest.approx(0, abs=1e-9)
    assert drift[2] == pytest.approx(0.05, abs=1e-9)
    assert drift[3] == pytest.approx(-0.02, abs=1e-9)


def test_drift_needs_matching_windows():
    with pytest.raises(measure.MeasureError):
        chain_tran.vga_drifts([1.0, 1.0], [1.0])
    with pytest.raises(measure.MeasureError):
        chain_tran.vga_drifts([1.0], [1.0])


def test_largest_keeps_the_sign_in_either_order():
    assert chain_tran.largest([0.01, -0.04, 0.03]) == -0.04
    assert chain_tran.largest([0.03, -0.04, 0.01][::-1]) == -0.04
    assert chain_tran.largest([0.05, -0.04]) == 0.05
    assert chain_tran.largest([-0.04, 0.05]) == 0.05
    with pytest.raises(measure.MeasureError):
        chain_tran.largest([])
