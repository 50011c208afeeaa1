"""Block benches for the model: each block alone, driven as the macro drives it, in one ngspice
session per block. The readings are what terpico/model.py fits."""
import re

from terpico.bench import ROOT
from terpico.spice import TREE_OPTIONS, Session, SimulationError, signoff_inputs

TAPS = 128
TEMPERATURES = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
CORE_VOLTAGES = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
SOURCE_SUPPLIES = [0.6, 1.2, 1.8]
STACK_CURRENTS = [3e-12 * 1.6 ** step for step in range(20)]     # 3 pA to 22 nA


def _deck(title, body, options=()):
    header, netlist, _ = signoff_inputs()
    return "\n".join([title, f".include {header}", f".include {netlist}", *options, *body, ".end", ""])


def _code_drivers(pin, bits, level_source):
    """Bit pins decoded from one code source, at vdd or 0, as the fixture drives them."""
    lines = [f"V{pin}_code {pin}_level 0 0"]
    for bit in range(bits):
        lines.append(f"B{pin}{bit} {pin}{bit} 0 v = v({level_source}) * (floor((v({pin}_level) + 0.5) / {1 << bit})"
                     f" - 2 * floor((v({pin}_level) + 0.5) / {2 << bit}))")
    return lines


def _string_nodes():
    """The string's node names and a nodeset at the exact division of the parameter vcore."""
    nodes = " ".join(f"n{k}" for k in range(TAPS))
    nodeset = " ".join(f"v(n{k})={{vcore*{TAPS - k}/{TAPS}}}" for k in range(1, TAPS))
    return nodes, f".nodeset {nodeset}"


def _top_level_match(pattern, what):
    """The first line of circuits/terpico.spice that matches, so block benches take the top
    level's own values."""
    for line in (ROOT / "circuits" / "terpico.spice").read_text().splitlines():
        match = re.match(pattern, line)
        if match:
            return match
    raise SimulationError(f"circuits/terpico.spice has no {what}")


def well_junction():
    """Area and perimeter of one string n-well junction, as the top level gives them."""
    match = _top_level_match(r"^Dwell0 \S+ \S+ (\S+) area=(\S+) pj=(\S+)", "n-well junction Dwell0")
    return match.group(1), float(match.group(2)), float(match.group(3))


def mux_well_resistor():
    """The top level's resistor from the mux wells to n0, as a line for a block deck."""
    match = _top_level_match(r"^Rmuxwell muxwell n0 (\S+)", "mux well resistor Rmuxwell")
    return f"Rmuxwell muxwell n0 {match.group(1)}"


# SOURCE
def source(vdd_list=SOURCE_SUPPLIES):
    """Current out of the source into a forced core node: {(vdd, vcore, celsius): [32 codes]}."""
    body = ["Vsupply vdd 0 0.6", "Vcore core 0 0.4",
            *_code_drivers("ctrl", 5, "vdd"),
            "Xsource vdd core ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 0 current_source"]
    session = Session(_deck("model: current source", body), signoff_inputs()[2], "block_source")
    readings = {}
    for vdd in vdd_list:
        session.alter("vsupply", vdd)
        for celsius in TEMPERATURES:
            session.temperature(celsius)
            for vcore in CORE_VOLTAGES:
                session.alter("vcore", vcore)
                sweep = session.sweep("vctrl_code", 0, 31, 1, {"current": "i(vcore)"})
                readings[vdd, vcore, celsius] = sweep["current"]
    session.close()
    return readings


# STACK
def stack():
    """Core voltage of the two diodes at a forced current: {(current, celsius): volts}."""
    body = ["Iforce 0 core 1e-10", "Xstack core mid 0 diode_stack"]
    session = Session(_deck("model: diode stack", body), signoff_inputs()[2], "block_stack")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        for current in STACK_CURRENTS:
            session.alter("iforce", current)
            readings[current, celsius] = session.op({"vcore": "v(core)"})["vcore"]
    session.close()
    return readings


# STRING
def string():
    """Current into the top and out of the bottom of the drawn string, without its n-wells:
    {(vcore, celsius): (top, bottom)}."""
    nodes, nodeset = _string_nodes()
    body = [".param vcore=0.4", "Vtop n0 0 {vcore}", "Vbottom bottom 0 0", nodeset,
            f"Xstring {nodes} bottom tap_string"]
    session = Session(_deck("model: tap string", body), signoff_inputs()[2], "block_string")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        for vcore in CORE_VOLTAGES:
            session.alter("vtop", vcore)
            values = session.op({"top": "-i(vtop)", "bottom": "i(vbottom)"})
            readings[vcore, celsius] = (values["top"], values["bottom"])
    session.close()
    return readings


# N-WELL
def nwell():
    """Reverse current of one string n-well junction: {(volts, celsius): amps}."""
    model, area, perimeter = well_junction()
    body = ["Vwell well 0 0.1", f"Dwell 0 well {model} area={area} pj={perimeter}"]
    session = Session(_deck("model: n-well junction", body), signoff_inputs()[2], "block_nwell")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        sweep = session.sweep("vwell", 0.0, 0.6, 0.02, {"current": "-i(vwell)"})
        for index, current in enumerate(sweep["current"]):
            readings[round(0.02 * index, 4), celsius] = current
    session.close()
    return readings


# DIVIDER
DIVIDER_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
# Cores near vdd at 0.6 V turn the off pass devices partly on, which no leakage term follows;
# a part's core stays below 0.48 V.
DIVIDER_CORES = [0.30, 0.40]


def divider(vdd=0.6, codes=DIVIDER_CODES):
    """The string with its n-well junctions, the mux and what hangs on its output, hung from a
    forced core node: vref at the chosen SEL codes, {(vcore, celsius): [volts per code]}."""
    model, area, perimeter = well_junction()
    nodes, nodeset = _string_nodes()
    body = [f"Vsupply vdd 0 {vdd}", ".param vcore=0.4", "Vcore n0 0 {vcore}", nodeset,
            f"Xstring {nodes} 0 tap_string"]
    body += [f"Dwell{k} 0 n{k} {model} area={area} pj={perimeter}" for k in range(TAPS)]
    body += [*_code_drivers("sel", 6, "vdd"),
             f"Xmux vdd 0 muxwell sel0 sel1 sel2 sel3 sel4 sel5 0 tap {nodes} tap_mux",   # range 0
             mux_well_resistor(),
             "Xassist tap vref vdd 0 startup_assist",
             "Xbuffer vref vbuf 0 0 0 0 readout_buffer",
             "XCout0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3",
             "XCout1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3"]
    session = Session(_deck("model: divider", body, TREE_OPTIONS), signoff_inputs()[2], "block_divider")
    # Each code is swept over temperature, so every point starts from its neighbour's solution.
    readings = {(vcore, celsius): [None] * len(codes) for vcore in DIVIDER_CORES for celsius in TEMPERATURES}
    for index, code in enumerate(codes):
        session.alter("vsel_code", code)
        for vcore in DIVIDER_CORES:
            session.alter("vcore", vcore)
            sweep = session.sweep_table("temp", TEMPERATURES[0], TEMPERATURES[-1],
                                        TEMPERATURES[1] - TEMPERATURES[0], {"vref": "v(vref)"})
            for celsius, value in zip(TEMPERATURES, sweep["vref"]):
                readings[vcore, celsius][index] = value
    session.close()
    return readings
