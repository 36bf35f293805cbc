import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

VGA = 2.0 - 0.5j
WEIGHTS = [0.011 + 0.001j, 0.023 - 0.002j, 0.045 + 0.003j, 0.094 - 0.004j, 0.180 + 0.010j]


def true_trim(code):
    return np.exp(sum((model_fit.bit(code, index) - model_fit.bit(16, index)) * weight
                      for index, weight in enumerate(WEIGHTS)))


def path_trims(code):
    """The I path rises and the Q path falls with the trim; the model carries their ratio."""
    return true_trim(code) ** 0.6, true_trim(code) ** -0.4


# Per-unit weight of each bit, a few per cent apart as mismatched DAC units are.
BIT_UNITS = {"i": [0.0310, 0.0305, 0.0322, 0.0316, 0.0320], "q": [0.0290, 0.0295, 0.0288, 0.0301, 0.0299]}


def true_cell(path, sign, code):
    scale = (1.0 if path == "i" else 0.9) * (1 if sign == 0 else -1.05)
    feed = (0.02j if path == "i" else -0.015j) * (1 if sign == 0 else -0.8)
    weights = [unit * 2 ** index * np.exp(0.01j * index) for index, unit in enumerate(BIT_UNITS[path])]
    return feed + scale * np.exp(0.1j * (path == "q")) * sum(weights[index] for index in range(5) if model_fit.bit(code, index))


def baluns(skew):
    return 0.5 * np.exp(0.02j * skew), 0.5j * np.exp(-0.03j * skew) * (1 + 0.004 * skew)


def codes_of(state):
    if isinstance(state, model_fit.Forced):
        i_sign, i_code, q_sign, q_code = model_fit.FITTED_STATES[state.state]
        return (i_sign, state.code, q_sign, q_code) if state.path == "i" else (i_sign, i_code, q_sign, state.code)
    return model_fit.FITTED_STATES[state]


def synthetic_points(drop=None):
    points = []
    for point in model_fit.fit_points(3, (0, 7)):
        if point == drop:
            continue
        state, trim, skew = point
        i_sign, i_code, q_sign, q_code = codes_of(state)
        bal_i, bal_q = baluns(skew)
        trim_i, trim_q = path_trims(trim) if trim != 16 else (1, 1)
        cell_i = true_cell("i", i_sign, i_code) * (trim_i if i_code else 1)
        cell_q = true_cell("q", q_sign, q_code) * (trim_q if q_code else 1)
        vm = cell_i * bal_i + cell_q * bal_q
        points.append(model_fit.Point(state, trim, skew, {"out": VGA * vm, "bal_i": bal_i, "bal_q": bal_q, "vm": vm}))
    return points


def test_fit_recovers_known_parameters():
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.001)
    assert fitted["vga"] == pytest.approx(VGA)
    assert fitted["fit_residual"] < 1e-9
    for code in (0, 5, 16, 17, 24, 31):
        assert fitted["trim"][code] == pytest.approx(true_trim(code), rel=1e-9)
    for path in ("i", "q"):
        for sign in (0, 1):
            for code in range(32):
                assert fitted[f"cell_{path}"][sign][code] == pytest.approx(true_cell(path, sign, code), abs=1e-9)
    for skew in range(8):
        assert fitted["hybrid_i"][skew] == pytest.approx(baluns(skew)[0])
        assert fitted["hybrid_q"][skew] == pytest.approx(baluns(skew)[1])


def test_model_gain_follows_the_equation():
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.0)
    bal_i, bal_q = baluns(5)
    expected = VGA * (true_trim(20) * true_cell("i", 1, 22) * bal_i + true_cell("q", 0, 22) * bal_q)
    assert model_fit.model_gain(fitted, (1, 22, 0, 22), 20, 5) == pytest.approx(expected)


def test_bit_weights_from_toggles():
    # full scale less each toggle gives the bit's own weight
    weights = [0.03, 0.07j, 0.13, 0.25 - 0.01j, 0.5]
    feed = 0.002j
    full = feed + sum(weights)
    toggled = {31 ^ (1 << index): full - weight for index, weight in enumerate(weights)}
    cell = model_fit.cell_codes(feed, full, toggled)
    assert cell[0] == pytest.approx(feed)
    assert cell[1] == pytest.approx(0.03 + 0.002j)
    assert cell[2] == pytest.approx(0.072j)
    assert cell[20] == pytest.approx(feed + 0.13 + 0.5)
    assert cell[31] == pytest.approx(full)


def test_toggled_weights_scaled_to_full_scale():
    # every toggle reads its weight 3 % low and 1 degree late; code 31 must still give full scale
    weights = [0.03, 0.06, 0.12, 0.25, 0.5]
    full = sum(weights)
    slope = 0.97 * np.exp(-1j * np.radians(1))
    toggled = {31 ^ (1 << index): full - slope * weight for index, weight in enumerate(weights)}
    cell = model_fit.cell_codes(0.0, full, toggled)
    for code in (1, 6, 17, 31):
        assert cell[code] == pytest.approx(sum(weight for index, weight in enumerate(weights) if model_fit.bit(code, index)))


def test_missing_toggle_fails():
    toggled = {code: 0.5 for code in model_fit.CELL_TOGGLES if code != 23}
    with pytest.raises(MeasureError):
        model_fit.cell_codes(0.0, 1.0, toggled)
    with pytest.raises(MeasureError):
        model_fit.fit(synthetic_points(drop=(model_fit.Forced(32, "i", 27), 16, 3)), 0.03, 700.0, 1.2, 0.0)


def test_toggles_keep_the_load_current():
    assert model_fit.Forced(0, "i", 30).cm_code() == 14
    assert model_fit.Forced(48, "q", 15).cm_code() == 15
    assert {point[0].code for point in model_fit.fit_points(3, (0, 7))[-5:]} == set(model_fit.CELL_TOGGLES)


def test_cells_follow_the_output_not_the_vm_node():
    # the VM probe reads each point a little off; the output holds the truth
    shifted = []
    for number, point in enumerate(synthetic_points()):
        values = dict(point.values, vm=point["vm"] * np.exp(0.01j * (number % 5)))
        shifted.append(model_fit.Point(point.state, point.trim, point.skew, values))
    fitted = model_fit.fit(shifted, 0.03, 700.0, 1.2, 0.0)
    bal_i, bal_q = baluns(3)
    expected = VGA * (true_cell("i", 0, 13) * bal_i + true_cell("q", 1, 27) * bal_q)
    assert model_fit.model_gain(fitted, (0, 13, 1, 27), 16, 3) == pytest.approx(expected, rel=1e-9)


def test_paths_need_two_skews():
    points = [point for point in synthetic_points() if point.state == 32 and point.skew == 0]
    with pytest.raises(MeasureError):
        model_fit.path_gains(points, VGA)


def test_missing_trim_point_fails():
    with pytest.raises(MeasureError):
        model_fit.fit(synthetic_points(drop=(0, 20, 3)), 0.03, 700.0, 1.2, 0.0)


def test_garbled_probe_fails():
    with pytest.raises(MeasureError):
        model_fit.Point(0, 16, 3, {"out": float("nan"), "bal_i": 1, "bal_q": 1j, "vm": 1})
    with pytest.raises(MeasureError):
        model_fit.Point(0, 16, 3, {"out": 1, "bal_i": 1, "vm": 1})


def test_parameter_file_holds_every_item(tmp_path):
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.0)
    model_fit.write(fitted, tmp_path / "model.txt", "test")
    words = [line.split()[0] for line in (tmp_path / "model.txt").read_text().splitlines() if not line.startswith("#")]
    assert words.count("cell_i") == 64 and words.count("cell_q") == 64
    assert words.count("hybrid_i") == 8 and words.count("trim") == 32
    assert {"tone", "vga", "detector_gain", "detector_offset", "comparator_offset"} <= set(words)


def test_skew_steps_in_both_senses():
    hybrid_i = [1.0] * 8
    rising = [np.exp(1j * np.radians(85 + 2 * code)) for code in range(8)]
    falling = rising[::-1]
    assert model_fit.skew_steps_deg(hybrid_i, rising) == pytest.approx([2.0] * 7)
    assert model_fit.skew_steps_deg(hybrid_i, falling) == pytest.approx([2.0] * 7)


def test_skew_step_against_the_range_reads_negative():
    # bit 2 never switches: codes 4 to 7 repeat codes 0 to 3
    stuck = [np.exp(1j * np.radians(85 + 2 * (code % 4))) for code in range(8)]
    steps = model_fit.skew_steps_deg([1.0] * 8, stuck)
    assert steps.min() == pytest.approx(-6.0)
    assert steps.max() == pytest.approx(2.0)


def test_quadrature_unwraps_across_the_branch_cut():
    hybrid_q = [np.exp(1j * np.radians(176 + 2 * code)) for code in range(8)]
    assert model_fit.quadrature_deg([1.0] * 8, hybrid_q)[-1] == pytest.approx(190.0)


def test_quadrature_rejects_bad_input():
    with pytest.raises(MeasureError):
        model_fit.quadrature_deg([1.0], [1j])
    with pytest.raises(MeasureError):
        model_fit.quadrature_deg([1.0, 0.0], [1j, 1j])
    with pytest.raises(MeasureError):
        model_fit.skew_steps_deg([1.0, 1.0], [1j, 1j])


# MODEL TERMS MADE IDEAL

def test_each_term_made_ideal():
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.0)
    assert model_fit.without(fitted, "trim")["trim"] == [1] * 32

    hybrid = model_fit.without(fitted, "hybrid")
    for skew in range(8):
        assert hybrid["hybrid_q"][skew] / hybrid["hybrid_i"][skew] == pytest.approx(1j)

    cells = model_fit.without(fitted, "cells")
    full = np.mean([abs(true_cell(path, sign, 31)) for path in ("i", "q") for sign in (0, 1)])
    assert abs(cells["cell_q"][0][31]) == pytest.approx(full)
    assert cells["cell_q"][1][10] == pytest.approx(-cells["cell_i"][0][10])
    assert cells["cell_i"][0][10] == pytest.approx(cells["cell_i"][0][31] * 10 / 31)
    assert cells["cell_i"][1][0] == 0

    feedthrough = model_fit.without(fitted, "feedthrough")
    for path in ("i", "q"):
        for sign in (0, 1):
            assert feedthrough[f"cell_{path}"][sign][0] == pytest.approx(0, abs=1e-12)
            assert feedthrough[f"cell_{path}"][sign][31] == pytest.approx(true_cell(path, sign, 31))
    assert fitted["cell_i"][0][0] == pytest.approx(true_cell("i", 0, 0))


def test_ideal_hybrid_keeps_the_quadrature_sign():
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.0)
    fitted["hybrid_q"] = [-value for value in fitted["hybrid_q"]]
    hybrid = model_fit.without(fitted, "hybrid")
    assert hybrid["hybrid_q"][3] / hybrid["hybrid_i"][3] == pytest.approx(-1j)


def test_unknown_term_fails():
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.0)
    with pytest.raises(MeasureError):
        model_fit.without(fitted, "detector")
