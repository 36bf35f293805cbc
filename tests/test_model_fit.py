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


# The shared load's gain a unit of i_code + q_code above 31.
LOAD = -0.0009 - 0.0002j


def load(i_code, q_code):
    return 1 + LOAD * (i_code + q_code - 31)


def baluns(skew):
    return 0.5 * np.exp(0.02j * skew), 0.5j * np.exp(-0.03j * skew) * (1 + 0.004 * skew)


def codes_of(state):
    if isinstance(state, model_fit.Forced):
        return state.codes()
    return model_fit.FITTED_STATES[state]


def synthetic_points(drop=None):
    points = []
    for point in model_fit.fit_points(3, (0, 7)):
        if point == drop or (drop is not None and point[0] == drop):
            continue
        state, trim, skew = point
        i_sign, i_code, q_sign, q_code = codes_of(state)
        bal_i, bal_q = baluns(skew)
        trim_i, trim_q = path_trims(trim) if trim != 16 else (1, 1)
        cell_i = true_cell("i", i_sign, i_code) * (trim_i if i_code else 1)
        cell_q = true_cell("q", q_sign, q_code) * (trim_q if q_code else 1)
        vm = load(i_code, q_code) * (cell_i * bal_i + cell_q * bal_q)
        points.append(model_fit.Point(state, trim, skew, {"out": VGA * vm, "bal_i": bal_i, "bal_q": bal_q, "vm": vm}))
    return points


def test_fit_recovers_known_parameters():
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.001)
    assert fitted["vga"] == pytest.approx(VGA)
    assert fitted["fit_residual"] < 1e-9
    assert fitted["load_slope"] == pytest.approx(LOAD, rel=1e-6)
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
    expected = VGA * load(22, 22) * (true_trim(20) * true_cell("i", 1, 22) * bal_i + true_cell("q", 0, 22) * bal_q)
    assert model_fit.model_gain(fitted, (1, 22, 0, 22), 20, 5) == pytest.approx(expected)
    assert model_fit.model_gain(model_fit.without(fitted, "load"), (1, 22, 0, 22), 20, 5) == pytest.approx(expected / load(22, 22))


def test_toggle_given_twice_fails():
    points = synthetic_points()
    twice = next(point for point in points if isinstance(point.state, model_fit.Forced))
    with pytest.raises(MeasureError):
        model_fit.fit(points + [twice], 0.03, 700.0, 1.2, 0.0)


def test_bit_weights_from_toggles():
    # each single-bit code less the feedthrough gives the bit's own weight
    weights = [0.03, 0.07j, 0.13, 0.25 - 0.01j, 0.5]
    feed = 0.002j
    full = feed + sum(weights)
    toggled = {1 << index: feed + weight for index, weight in enumerate(weights)}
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
    toggled = {1 << index: slope * weight for index, weight in enumerate(weights)}
    cell = model_fit.cell_codes(0.0, full, toggled)
    for code in (1, 6, 17, 31):
        assert cell[code] == pytest.approx(sum(weight for index, weight in enumerate(weights) if model_fit.bit(code, index)))


def test_missing_toggle_fails():
    toggled = {code: 0.2 for code in model_fit.CELL_TOGGLES if code != 8}
    with pytest.raises(MeasureError):
        model_fit.cell_codes(0.0, 1.0, toggled)
    with pytest.raises(MeasureError):
        model_fit.fit(synthetic_points(drop=model_fit.Forced(32, "q", 4, 1)), 0.03, 700.0, 1.2, 0.0)
    # a toggle at one skew code cannot be separated from the other path
    with pytest.raises(MeasureError):
        model_fit.fit(synthetic_points(drop=(model_fit.Forced(32, "q", 4, 1), 16, 7)), 0.03, 700.0, 1.2, 0.0)


def test_toggles_keep_the_load_current():
    toggles = model_fit.cell_toggles()
    assert len(toggles) == 20 and len(set(toggles)) == 20
    for toggle in toggles:
        _, i_code, _, q_code = toggle.codes()
        assert i_code + q_code + toggle.cm_code() == model_fit.LOAD_UNITS
    assert model_fit.Forced(48, "i", 8, 0).cm_code() == 5
    assert model_fit.Forced(8, "q", 16, 1).codes() == (0, 22, 1, 16)
    # bit 4 toggled off from full scale with the other cell idle needs 29 units of cm_dac
    with pytest.raises(MeasureError):
        model_fit.Forced(0, "i", 15, 0).cm_code()
    with pytest.raises(MeasureError):
        model_fit.Forced(0, "q", 16, 0).cm_code()


def test_every_path_and_sign_toggled():
    toggles = model_fit.cell_toggles()
    for path in ("i", "q"):
        for sign in (0, 1):
            assert sorted(toggle.code for toggle in toggles if (toggle.path, toggle.sign) == (path, sign)) == [1, 2, 4, 8, 16]
    for toggle in toggles:
        assert sorted(skew for state, _, skew in model_fit.fit_points(3, (0, 3, 7)) if state == toggle) == [3, 7]


def test_cells_follow_the_output_not_the_vm_node():
    # the VM probe reads each point a little off; the output holds the truth
    shifted = []
    for number, point in enumerate(synthetic_points()):
        values = dict(point.values, vm=point["vm"] * np.exp(0.01j * (number % 5)))
        shifted.append(model_fit.Point(point.state, point.trim, point.skew, values))
    fitted = model_fit.fit(shifted, 0.03, 700.0, 1.2, 0.0)
    bal_i, bal_q = baluns(3)
    expected = VGA * load(13, 27) * (true_cell("i", 0, 13) * bal_i + true_cell("q", 1, 27) * bal_q)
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


# DETECTION PATH

def held_caps(gain, zero, level, low=-0.3, high=0.3, curvature=0.0):
    held = {}
    for case in model_fit.DETECTOR_CASES:
        power = (level * model_fit.DETECTOR_RATIOS[case]) ** 2 - level ** 2
        bend = curvature * power if case in ("up", "down") else 0.0
        change = gain * power * (1 + bend)
        held[f"zero_{case}"] = zero
        held[f"held_{case}"] = zero + min(max(change, low), high)
    return held


def test_detector_transfer_known_answer():
    found = model_fit.detector_transfer(held_caps(800.0, 1.45, 0.02, low=-0.25, high=0.31), 0.02)
    assert found.gain == pytest.approx(800.0, rel=1e-6)
    assert found.zero == pytest.approx(1.45)
    assert (found.range_low, found.range_high) == pytest.approx((-0.25, 0.31))


def test_detector_gain_cancels_the_curvature():
    # a 5 % bend about the zero moves the up and down steps apart but not their secant
    found = model_fit.detector_transfer(held_caps(800.0, 1.45, 0.02, curvature=0.05 / (0.02 ** 2 * 0.035)), 0.02)
    assert found.gain == pytest.approx(800.0, rel=2e-3)


def test_forced_points_set_every_override():
    import calibration
    lines = calibration.settings(model_fit.Forced(8, "q", 16, 1), 16, 3)
    assert "alter vq_code_forced dc = 16" in lines and "alter vq_sign_forced dc = 1" in lines
    assert "alter vcm_code_forced dc = 6" in lines and "alter vi_code_forced dc = -1" in lines
    plain = calibration.settings(8, 16, 3)
    assert {f"alter v{name}_forced dc = -1" for name in ("i_code", "q_code", "cm_code", "q_sign")} <= set(plain)
    with pytest.raises(MeasureError):
        calibration.settings(model_fit.Forced(8, "i", 16, 1), 16, 3)


def test_detector_that_falls_with_the_tone_fails():
    with pytest.raises(MeasureError):
        model_fit.detector_transfer(held_caps(-800.0, 1.45, 0.02), 0.02)


def test_detector_missing_or_garbled_input_fails():
    held = held_caps(800.0, 1.45, 0.02)
    for change in ({"held_off": None}, {"zero_up": float("nan")}):
        broken = {name: value for name, value in dict(held, **change).items() if value is not None}
        with pytest.raises(MeasureError):
            model_fit.detector_transfer(broken, 0.02)
    with pytest.raises(MeasureError):
        model_fit.detector_transfer(held, 0.0)


def ramp_decisions(offset_order1, offset_order2, start=-4.8e-3, step=0.6e-3, count=17):
    """Decisions of a comparator that adds each order's offset to plus - minus."""
    decisions = []
    for index in range(count):
        difference = start + step * index
        decisions.append((int(difference + offset_order1 > 0), int(-difference + offset_order2 > 0)))
    return decisions


@pytest.mark.parametrize("offsets", [(1.0e-3, -2.0e-3), (-2.0e-3, 1.0e-3), (0.5e-3, 0.5e-3)])
def test_comparator_offsets_in_both_orders(offsets):
    found = model_fit.comparator_offsets(ramp_decisions(*offsets), -4.8e-3, 0.6e-3)
    assert found == pytest.approx(offsets, abs=0.3e-3)


def test_comparator_offset_outside_the_ramp_fails():
    with pytest.raises(MeasureError):
        model_fit.comparator_offsets(ramp_decisions(6e-3, 0.0), -4.8e-3, 0.6e-3)
    with pytest.raises(MeasureError):
        model_fit.comparator_offsets(ramp_decisions(0.0, -6e-3), -4.8e-3, 0.6e-3)


def test_comparator_garbled_decisions_fail():
    with pytest.raises(MeasureError):
        model_fit.comparator_offsets([(0, 1), (1, 2)], -4.8e-3, 0.6e-3)
    with pytest.raises(MeasureError):
        model_fit.comparator_offsets([(0, 1)], -4.8e-3, 0.6e-3)
    with pytest.raises(MeasureError):
        model_fit.comparator_offsets([(0, 1, 1), (1, 0, 0)], -4.8e-3, 0.6e-3)


def test_parameter_file_carries_the_detection_path(tmp_path):
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.4e-3, detector_range=(-0.25, 0.3),
                           comparator_offset_order2=-0.2e-3)
    model_fit.write(fitted, tmp_path / "model.txt", "test")
    items = {line.split()[0]: [float(word) for word in line.split()[1:]]
             for line in (tmp_path / "model.txt").read_text().splitlines() if not line.startswith("#")}
    assert items["comparator_offset"] == pytest.approx([0.4e-3])
    assert items["comparator_offset_order2"] == pytest.approx([-0.2e-3])
    assert items["detector_range"] == pytest.approx([-0.25, 0.3])


# THE SYSTEMVERILOG MODEL AGAINST model_gain

def test_systemverilog_model_follows_model_gain(tmp_path):
    import shutil
    import subprocess
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed to check the model's equation")
    fitted = model_fit.fit(synthetic_points(), 0.03, 700.0, 1.2, 0.4e-3, detector_range=(-0.25, 0.3),
                           comparator_offset_order2=-0.2e-3)
    model_fit.write(fitted, tmp_path / "model.txt", "test")
    cases = [(0, 31, 0, 0, 16, 3), (1, 22, 0, 22, 20, 5), (0, 13, 1, 27, 9, 0), (1, 3, 1, 31, 31, 7)]
    calls = "\n".join(f"    model.chain_gain({i_sign}, {i_code}, {q_sign}, {q_code}, {trim}, {skew}, re, im);"
                      f" $display(\"gain %.12e %.12e\", re, im);" for i_sign, i_code, q_sign, q_code, trim, skew in cases)
    bench = tmp_path / "gain_tb.sv"
    bench.write_text(f"module gain_tb;\n  kaibeam_model model (.cmp_out());\n  real re, im;\n  initial begin\n    #1;\n{calls}\n  end\nendmodule\n")
    root = Path(__file__).resolve().parents[1]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "gain.vvp"), str(root / "model/kaibeam_model.sv"), str(bench)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "gain.vvp"), f"+params={tmp_path / 'model.txt'}"],
                          capture_output=True, text=True, check=True)
    found = [complex(float(line.split()[1]), float(line.split()[2])) for line in done.stdout.splitlines() if line.startswith("gain ")]
    assert len(found) == len(cases)
    for case, value in zip(cases, found):
        assert value == pytest.approx(model_fit.model_gain(fitted, case[:4], case[4], case[5]), rel=1e-8)


def run_decision(tmp_path, parameters, a_codes, b_codes):
    """One decision of the SystemVerilog model: the held levels and both orders' results."""
    import shutil
    import subprocess
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed to run the model")
    model_fit.write(parameters, tmp_path / "model.txt", "test")
    bench = tmp_path / "decision_tb.sv"
    bench.write_text(f"""module decision_tb;
  logic i_sign, q_sign, hold_a = 0, hold_b = 0, cmp_swap = 0, cmp_clk = 0;
  logic [4:0] i_code, q_code;
  logic first, second;
  kaibeam_model model (.i_sign, .i_code, .q_sign, .q_code, .gain_trim(5'd16), .skew_trim(3'd3), .hold_a, .hold_b,
                       .cmp_swap, .cmp_clk, .cal_busy(1'b1), .cmp_out());
  initial begin
    {{i_sign, i_code, q_sign, q_code}} = {{1'b{a_codes[0]}, 5'd{a_codes[1]}, 1'b{a_codes[2]}, 5'd{a_codes[3]}}};
    #10 hold_a = 1; #10 hold_a = 0;
    {{i_sign, i_code, q_sign, q_code}} = {{1'b{b_codes[0]}, 5'd{b_codes[1]}, 1'b{b_codes[2]}, 5'd{b_codes[3]}}};
    #10 hold_b = 1; #10 hold_b = 0;
    #5 cmp_clk = 1; #1 first = model.cmp_out; #4 cmp_clk = 0;
    #5 cmp_swap = 1; #5 cmp_clk = 1; #1 second = model.cmp_out; #4 cmp_clk = 0;
    $display("held %.9e %.9e decisions %0d %0d", model.vhold_a, model.vhold_b, first, second);
  end
endmodule
""")
    root = Path(__file__).resolve().parents[1]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "decision.vvp"), str(root / "model/kaibeam_model.sv"), str(bench)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "decision.vvp"), f"+params={tmp_path / 'model.txt'}"],
                          capture_output=True, text=True, check=True)
    words = next(line for line in done.stdout.splitlines() if line.startswith("held ")).split()
    return float(words[1]), float(words[2]), int(words[4]), int(words[5])


def decision_parameters(gain, offset_order1, offset_order2, detector_range=None):
    return model_fit.fit(synthetic_points(), 0.03, gain, 1.2, offset_order1, detector_range=detector_range,
                         comparator_offset_order2=offset_order2)


def test_model_holds_the_zero_on_a_and_each_order_has_its_offset(tmp_path):
    # state 0 against state 16 differs by a few per cent of power; the gain sets that to about 0.5 mV
    fitted = decision_parameters(1.0, 0.0, 0.0)
    power = [abs(0.03 * model_fit.model_gain(fitted, codes, 16, 3)) ** 2 for codes in ((0, 31, 0, 0), (1, 0, 0, 31))]
    gain = 0.5e-3 / (power[0] - power[1])
    held_a, held_b, first, second = run_decision(tmp_path, decision_parameters(gain, 1e-3, -1e-3), (0, 31, 0, 0), (1, 0, 0, 31))
    assert held_a == pytest.approx(1.2)
    assert held_a - held_b == pytest.approx(0.5e-3, rel=1e-6)
    assert (first, second) == (1, 0)
    # one offset for both orders would read the tie (1, 1)
    _, _, first, second = run_decision(tmp_path, decision_parameters(gain, 1e-3, 1e-3), (0, 31, 0, 0), (1, 0, 0, 31))
    assert (first, second) == (1, 1)


def test_model_limits_b_to_the_range(tmp_path):
    # B at full scale against A near code 0: far beyond the range above the zero
    parameters = decision_parameters(1000.0, 0.0, 0.0, detector_range=(-0.05, 0.2))
    held_a, held_b, first, second = run_decision(tmp_path, parameters, (0, 1, 0, 0), (0, 31, 0, 0))
    assert held_b - held_a == pytest.approx(0.2)
    assert (first, second) == (0, 1)
    held_a, held_b, first, second = run_decision(tmp_path, parameters, (0, 31, 0, 0), (0, 1, 0, 0))
    assert held_b - held_a == pytest.approx(-0.05)
    assert (first, second) == (1, 0)
