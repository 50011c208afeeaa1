import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted((ROOT / "circuits").glob("*.spice"))
MOSFET = re.compile(r"^X\S+ .*sky130_fd_pr__[np]fet_\S+ ", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


def mosfet_lines(path):
    return [line for line in path.read_text().splitlines() if MOSFET.match(line)]


def junction_values(line):
    values = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", line))
    return {name: float(values[name]) for name in JUNCTIONS if name in values}


# A zero junction geometry makes BSIM4 fall back to a fixed 1e-14 A saturation current at every
# temperature, so every transistor must carry all four values, each above zero.
@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_transistor_has_junctions(path):
    for line in mosfet_lines(path):
        values = junction_values(line)
        assert set(values) == set(JUNCTIONS), line
        assert all(value > 0 for value in values.values()), line


def test_the_check_finds_transistors():
    assert sum(len(mosfet_lines(path)) for path in NETLISTS) > 500


@pytest.mark.parametrize("line, good", [
    ("XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.14 as=0.29 pd=1.28 ps=2.58", True),
    ("XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0 as=0.29 pd=1.28 ps=2.58", False),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.14 as=0.29 pd=1.28", False),
])
def test_check_on_known_lines(line, good):
    assert MOSFET.match(line)
    values = junction_values(line)
    assert (set(values) == set(JUNCTIONS) and all(value > 0 for value in values.values())) == good


# ngspice 45 replaces a node that shares its name with a deck parameter (vdd) once the node
# stands past about the 128th place of a subcircuit line, so the supply must lead long lines.
LONG = 100


def supply_positions(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > LONG and (line.startswith(".subckt") or line[:1] in "Xx"):
            yield line.split()[0:2], [index for index, word in enumerate(words) if word == "vdd"]


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_supply_leads_long_port_lists(path):
    for head, positions in supply_positions(path):
        assert all(position < LONG for position in positions), head


# MUX RAILS
MUX = ROOT / "circuits" / "tap_mux.spice"
PASS_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
TREE_GATE_NODES = re.compile(r"^(selb|selt)[0-5]$|^range[bt]$|^rail[01]$")


def tree_devices():
    """(name, drain, gate, source, bulk) of every pMOS pass and dummy device of the tree."""
    devices = []
    for line in MUX.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == PASS_MODEL:
            devices.append(tuple(words[:5]))
    return devices


def tap_index(node):
    match = re.fullmatch(r"n(\d+)", node)
    return int(match.group(1)) if match else None


def test_tree_gates_sit_on_the_rails_or_their_inverters():
    devices = tree_devices()
    assert len(devices) > 200
    for name, drain, gate, source, bulk in devices:
        assert TREE_GATE_NODES.match(gate), f"{name} gate on {gate}"


def test_tree_wells_follow_their_half():
    for name, drain, gate, source, bulk in tree_devices():
        assert bulk in ("well0", "well1", "tap"), f"{name} well on {bulk}"
        tap = tap_index(source)
        if tap is not None:
            assert bulk == ("well0" if tap < 64 else "well1"), f"{name} on n{tap} in {bulk}"
        if name.startswith("Xd"):
            assert gate == "rail0", f"dummy {name} gate on {gate}"
    wells = {name: bulk for name, _, _, _, bulk in tree_devices()}
    assert wells["Xp7_0"] == "well0" and wells["Xp7_1"] == "tap"


def test_select_inverters_run_on_rail0():
    inverters = [line.split() for line in MUX.read_text().splitlines() if line.startswith("Xinv")]
    assert len(inverters) == 28
    for words in inverters:
        if "pfet" in words[5]:
            assert words[3] == words[4] == "rail0", words[0]
        else:
            assert words[3] == words[4] == "vss", words[0]


def test_rail_followers_take_their_gates_from_the_string():
    followers = {words[0]: words for words in (line.split() for line in MUX.read_text().splitlines())
                 if re.fullmatch(r"Xfollow[01]", words[0] if words else "")}
    assert followers["Xfollow0"][1:5] == ["vdd", "n0", "rail0", "vss"]
    assert followers["Xfollow1"][1:5] == ["vdd", "n64", "rail1", "vss"]
