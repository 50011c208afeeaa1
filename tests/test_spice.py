import pytest

from terpico.spice import Session, SimulationError

DIVIDER = """* divider
Vsupply top 0 1
R1 top middle 3k
R2 middle 0 1k
.end
"""

NO_DC_PATH = """* a current into a capacitor has no operating point
Ifeed node 0 1u
Cnode node 0 1p
.end
"""


def test_known_divider(tmp_path):
    session = Session(DIVIDER, tmp_path)
    assert session.op({"middle": "v(middle)"})["middle"] == pytest.approx(0.25, abs=1e-12)
    session.alter("vsupply", 2.0)
    assert session.op({"middle": "v(middle)"})["middle"] == pytest.approx(0.5, abs=1e-12)
    session.close()


def test_relative_folder_loads_the_deck(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    session = Session(DIVIDER, "runs/relative")
    assert session.op({"middle": "v(middle)"})["middle"] == pytest.approx(0.25, abs=1e-12)
    session.close()


def test_two_probes_are_not_swapped(tmp_path):
    session = Session(DIVIDER, tmp_path)
    values = session.op({"top": "v(top)", "middle": "v(middle)"})
    assert values["top"] == pytest.approx(1.0)
    assert values["middle"] == pytest.approx(0.25)
    session.close()


def test_missing_node_fails_instead_of_reading_an_old_value(tmp_path):
    session = Session(DIVIDER, tmp_path)
    session.op({"middle": "v(middle)"})
    with pytest.raises(SimulationError):
        session.op({"middle": "v(nowhere)"})
    session.close()


def test_failed_operating_point_fails(tmp_path):
    session = Session(NO_DC_PATH, tmp_path)
    with pytest.raises(SimulationError):
        session.op({"node": "v(node)"})
    session.close()


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        Session("* garbled\nR1 a\n.end\n", tmp_path)
