import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import rc_check_record  # noqa: E402
import rc_rail  # noqa: E402
from measure import MeasureError  # noqa: E402

CORE = """* vm_core, extracted by Magic
.subckt vm_core gip gin i_gate0 i_gate4 q_gate4 vdd vss
X0 net_214_375_8_1__a_1t4 i_gate4__l1 vss__label24xt7 vss__label24xt6 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.3
X1 vss__label24xt9 i_gate0__l2 xislice0_0_tail__l3 vss__label24xt6 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.3
X2 net_206_775_n9_1__a_2t4 q_gate4__l4 vss__label24xt8 vss__label24xt6 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.3
X3 net_9_1 gip net_9_2 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=5.16 w=1 l=0.15
.ends
"""


# NETLIST

def test_units_of_the_i_row_with_their_sources():
    units = rc_rail.i_row_units(rc_rail.core_lines(CORE))
    assert units == [("vss__label24xt7", "net_214_375_8_1", 4), ("vss__label24xt9", "xislice0_0_tail", 0)]


def test_position_from_the_drain_name():
    assert rc_rail.position_um("net_214_375_8_1") == pytest.approx(214.375)
    assert rc_rail.position_um("xislice0_0_tail") is None


def test_a_netlist_without_the_core_fails():
    with pytest.raises(MeasureError):
        rc_rail.core_lines(".subckt vga a b\n.ends\n")


def test_a_core_without_units_fails():
    with pytest.raises(MeasureError):
        rc_rail.i_row_units(rc_rail.core_lines(CORE.replace("w=4 l=0.3", "w=2 l=0.15")))


def test_a_unit_off_the_rail_fails():
    with pytest.raises(MeasureError):
        rc_rail.i_row_units(rc_rail.core_lines(CORE.replace("vss__label24xt7", "tail7")))


# FIGURES

def test_binary_weights_are_exact():
    currents = {code: 1.0 + 0.05 * code for code in rc_rail.CODES}
    weights = rc_rail.bit_weights(currents)
    assert [weights[bit] for bit in range(5)] == pytest.approx([1, 2, 4, 8, 16])


def test_a_weak_top_bit_shows():
    currents = {code: 1.0 + 0.05 * code for code in rc_rail.CODES}
    currents[16] = 1.0 + 0.05 * 8
    currents[31] = 1.0 + 0.05 * 23
    weights = rc_rail.bit_weights(currents)
    assert weights[4] == pytest.approx(31 * 8 / 23)
    assert weights[0] == pytest.approx(31 / 23)


def test_no_step_fails():
    with pytest.raises(MeasureError):
        rc_rail.bit_weights({code: 1.0 for code in rc_rail.CODES})


def test_rail_rise_takes_the_spread_in_either_order():
    assert rc_rail.rail_rise([0.001, 0.004, 0.002]) == pytest.approx((0.004, 0.001, 0.003))
    assert rc_rail.rail_rise([0.004, 0.001]) == pytest.approx((0.004, 0.001, 0.003))


def test_no_voltage_fails():
    with pytest.raises(MeasureError):
        rc_rail.rail_rise([])


# RECORD

def test_record_reads_named_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("full                =  2.3e+00 from= 1e-08\nsettle_ns_0_31 = 2.7e+00\nrail_rise_mv = 1.500\n")
    assert rc_check_record.figures_of(log, ["settle_ns_0_31", "rail_rise_mv"]) == {
        "settle_ns_0_31": pytest.approx(2.7), "rail_rise_mv": pytest.approx(1.5)}


def test_record_fails_on_a_missing_figure_or_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("settle_ns_0_31 = 2.7\n")
    with pytest.raises(rc_check_record.RecordError):
        rc_check_record.figures_of(log, ["settle_ns_0_31", "s21_db"])
    with pytest.raises(rc_check_record.RecordError):
        rc_check_record.figures_of(tmp_path / "none.log", ["s21_db"])


def test_record_units_and_their_spread(tmp_path):
    table = tmp_path / "units.txt"
    table.write_text("4 214.375 2.500\n0 - 1.000\n4 31.975 0.500\n")
    units = rc_check_record.units_of(table)
    assert units[1] == (0, None, 1.0)
    assert rc_check_record.rise_by_bit(units) == {4: (0.5, 2.5), 0: (1.0, 1.0)}


def test_record_fails_on_a_garbled_unit_row(tmp_path):
    table = tmp_path / "units.txt"
    table.write_text("4 214.375\n")
    with pytest.raises(rc_check_record.RecordError):
        rc_check_record.units_of(table)
