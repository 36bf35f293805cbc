import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import spice_run  # noqa: E402
import warm_start  # noqa: E402

NODES = """* Intermediate Transient Solution
* Circuit: * run at ff
.ic v(vdd) = 1.98
.ic v(state_select) = 40
.ic v(xdut.xvm.i_feed0) = 1.0328821248e+00
.ic v(xdut.xhybrid.bank0) = -2.5e-09
"""


def corner(monkeypatch, tmp_path, fets, temperature):
    header = tmp_path / "header.spice"
    header.write_text(f".include /kit/parameters_fet_{fets}.spice\n" if fets else "* no corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temperature))


# CORNERS

@pytest.mark.parametrize("fets, temperature, expected", [
    ("ff", -40, True), ("tt", -40, True), ("ss", -40, False), ("ff", 27, False), ("tt", 0, False)])
def test_warm_start_only_where_the_nfets_fail(monkeypatch, tmp_path, fets, temperature, expected):
    corner(monkeypatch, tmp_path, fets, temperature)
    assert warm_start.needs_warm_start() is expected


def test_header_without_a_transistor_corner_fails(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, None, -40)
    with pytest.raises(spice_run.SimulationError):
        warm_start.needs_warm_start()


# NODE FILES

def test_node_voltages_in_order_without_the_selects(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text(NODES)
    nodes = warm_start.read_nodes(path)
    assert list(nodes) == ["vdd", "xdut.xvm.i_feed0", "xdut.xhybrid.bank0"]
    assert nodes["xdut.xvm.i_feed0"] == pytest.approx(1.0328821248)
    assert nodes["xdut.xhybrid.bank0"] == pytest.approx(-2.5e-9)


def test_empty_or_garbled_node_file_fails(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("* Intermediate Transient Solution\nic v(vdd) 1.98\n")
    with pytest.raises(spice_run.SimulationError):
        warm_start.read_nodes(path)
    with pytest.raises(FileNotFoundError):
        warm_start.read_nodes(tmp_path / "missing.txt")
