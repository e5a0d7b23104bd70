from pathlib import Path

import pytest

from benches import measure, probes

CASES = Path(__file__).parent / "cases" / "probes"


@pytest.fixture
def supplied(monkeypatch):
    def use(name):
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / name))
        probes.supplied.cache_clear()
    yield use
    probes.supplied.cache_clear()


def test_schematic_names_are_hierarchical(supplied):
    supplied("schematic.spice")
    assert not probes.extracted()
    assert probes.node("xdut.xcol", "xsa.x") == "xdut.xcol.xsa.x"
    assert probes.currents("xcol", "xsa.xmp1") == ["@m.xcol.xsa.xmp1.msky130_fd_pr__pfet_01v8[id]"]


def test_drawn_names_are_flat(supplied):
    supplied("drawn.spice")
    assert probes.extracted()
    assert probes.node("xdut.xcol", "xc3.sn") == "xdut.xcol.xc3_sn"


def test_fingers_either_way_round_add(supplied):
    supplied("drawn.spice")
    found = probes.currents("xcol", "xsa.xmp1")
    assert found == ["@m.xcol.x0.msky130_fd_pr__pfet_01v8[id]", "@m.xcol.x1.msky130_fd_pr__pfet_01v8[id]"]
    assert probes.current({found[0]: 2.0, found[1]: 3.0}, found) == 5.0


def test_read_device_of_a_cell(supplied):
    supplied("drawn.spice")
    assert probes.currents("xcol", "xc0.xmr") == ["@m.xcol.x4.msky130_fd_pr__nfet_01v8[id]"]


def test_a_missing_device_is_an_error(supplied):
    supplied("drawn.spice")
    with pytest.raises(measure.MeasureError):
        probes.currents("xcol", "xc1.xmr")
