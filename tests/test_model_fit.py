import math
from pathlib import Path

import numpy as np
import pytest

from terpico import blocks
from terpico import model
from terpico.spice import SimulationError, Session, read_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
CORES = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]

# A typical corner's parameters, rounded (the fits of the block benches give figures like these)
SOURCE = {f"src_p{i}{j}": value for (i, j), value in {
    (0, 0): -23.2, (0, 1): -7.5, (0, 2): -0.8, (0, 3): 0.3, (1, 0): 0.06, (1, 1): -0.03, (1, 2): 0.01,
    (1, 3): 0.0, (2, 0): -2e-4, (2, 1): 1e-4, (2, 2): 0.0, (2, 3): 0.0, (3, 0): 4e-7, (3, 1): 0.0,
    (3, 2): 0.0, (3, 3): 0.0}.items()}
SOURCE.update(src_v1=0.04, src_v2=-0.01, src_vt=1e-4)
STACK = {f"stk_p{i}{j}": 0.0 for i in range(5) for j in range(5)}
STACK.update(stk_p00=-20.7, stk_p01=15.2, stk_p02=-3.0, stk_p10=0.09, stk_p11=-0.05, stk_p20=-3e-4)
STRING = {"str_ln_is25": -24.1, "str_t1": 0.075, "str_t2": -2.6e-4, "str_t3": 1e-6, "str_x1": 0.92,
          "str_x2": 0.01, "str_xt": 1e-4}
WELL = {"well_ln_is25": -38.6, "well_t1": 0.168, "well_t2": -4.9e-4, "well_g": 1e-18}
JUNCTION = {"jn_ln_is25": -37.9, "jn_t1": 0.16, "jn_t2": -4e-4, "jn_g": 2e-18}
OUTPUT = {"out_j0": -34.3, "out_j1": 0.16, "out_j2": -4e-4, "out_g": 1e-18,
          "out_k0": -33.0, "out_k1": 0.09, "out_k2": -2e-4, "out_k3": 0.9, "out_k4": 1e-3}
CORE_TREE = {"mux_rails": 0, "mux_long_taps": 32, "mux_long_root": 0, "mux_range_upper": 0, "mux_range_lower": 0,
             **{f"rail{index}_{name}": 0.0 for index in (0, 1) for name in model.RAIL_TERMS}}
RAILS_TREE = {"mux_rails": 1, "mux_long_taps": 32, "mux_long_root": 1, "mux_range_upper": 1, "mux_range_lower": 1,
              **{f"rail{index}_{name}": 0.0 for index in (0, 1) for name in model.RAIL_TERMS},
              "rail0_c00": 0.25, "rail0_c10": 1.0, "rail0_c20": -0.3, "rail0_c01": 5e-4,
              "rail1_c00": 0.1, "rail1_c10": 0.5, "rail1_c01": 3e-4}
AMPLITUDES = {"jn_tap": 1.1, "jn_level": 2.1, "out_scale": 1.0, "out_push": 1.9,
              "off_short": 0.99, "off_long": 0.97, "off_dummy": 0.92, "off_range": 0.98}


def pass_law():
    """A law near the short device's: about 1.4 VT per e-fold of gate drive and some DIBL."""
    law = {}
    for name, shift in zip(model.PASS_CLASSES, (0.0, -2.5, -3.5)):
        values = [0.0] * model.PASS_TERMS
        values[0], values[1], values[4] = -27.0 + shift, 30.0, 0.06
        values[5], values[12], values[28] = -0.05, 0.8, -6.0
        law.update({f"pass_{name}_{k}": value for k, value in enumerate(values)})
    return law


PATH = {"path0_scale": 0.8, "path1_scale": 1.2}


def on_law():
    """Near the short device's: about 1.4 VT per e-fold of the source above the gate, and the
    well's bias against it."""
    law = {}
    for name, shift in zip(model.PASS_CLASSES[:2], (0.0, -1.2)):
        values = [0.0] * model.ON_TERMS
        values[0], values[1], values[5], values[15] = -36.0 + shift, 28.0, 0.07, -6.0
        law.update({f"on_{name}_{k}": value for k, value in enumerate(values)})
    return law


FEED = {"feed_a": 2.4e-14, "feed_t1": 0.115, "feed_t2": 0.0, "feed_g": 3.6e-13}


def everything(tree=CORE_TREE):
    return {**SOURCE, **STACK, **STRING, **WELL, **JUNCTION, **OUTPUT, **tree, **AMPLITUDES, **pass_law(),
            **on_law(), **PATH, **FEED}


def source_readings(parameters):
    return {(vdd, vcore, celsius): [model.source_current(parameters, code, vcore, vdd, celsius) for code in (0, 31)]
            for vdd in (0.6, 1.2, 1.8) for vcore in CORES for celsius in TEMPERATURES}


def stack_readings(parameters):
    readings = {}
    for celsius in TEMPERATURES:
        for volts in np.linspace(0.16, 0.59, 12):
            readings[model.stack_current(parameters, volts, celsius), celsius] = volts
    return readings


def string_readings(parameters):
    return {(vcore, celsius): (model.unit_current(parameters, vcore / 128, celsius),) * 2
            for vcore in blocks.STRING_CORES for celsius in TEMPERATURES}


def junction_readings(law, parameters):
    return {(round(volts, 3), celsius): law(parameters, volts, celsius)
            for volts in np.arange(0.0, 0.61, 0.05) for celsius in TEMPERATURES}


def pass_readings(parameters):
    readings = {}
    for name in model.PASS_CLASSES:
        for source in blocks.DEVICE_SOURCES:
            for drain in blocks.DEVICE_DRAINS:
                for well in blocks.DEVICE_WELLS:
                    for celsius in TEMPERATURES:
                        readings[name, round(source, 4), drain, well, celsius] = model.pass_current(
                            parameters, name, source - model.PASS_GATE, drain, well, celsius)
    return readings


def divider_records(parameters, codes=((0, 0), (0, 32), (0, 63), (1, 24), (1, 40), (1, 63)), cores=(0.3, 0.4),
                    temperatures=(0.0, 70.0)):
    """Readings as the divider bench gives them, from the model's own string and mux."""
    records = []
    for range_code, code in codes:
        for vcore in cores:
            for celsius in temperatures:
                volts, core, vref = model.taps(parameters, vcore, range_code, code, 0.6, celsius)
                records.append({"range": range_code, "code": code, "vcore": vcore, "celsius": celsius,
                                "node": volts, "vref": vref, "core": core,
                                "feed": model.feed_current(parameters, vcore, celsius)})
    return records


def assert_parameters(fitted, truth, relative=1e-6, absolute=1e-9):
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=relative, abs=absolute), name


# FITS GIVE BACK THEIR OWN PARAMETERS
def test_source_fitted_back():
    fitted, residual = model.fit_source(source_readings(SOURCE))
    assert residual < 1e-9
    assert_parameters(fitted, SOURCE)


def test_stack_fitted_back():
    fitted, residual = model.fit_stack(stack_readings(STACK))
    assert residual < 1e-7
    assert_parameters(fitted, STACK, absolute=1e-7)


def test_string_fitted_back():
    fitted, residual = model.fit_string(string_readings(STRING))
    assert residual < 1e-9
    assert_parameters(fitted, STRING, absolute=1e-9)


@pytest.mark.parametrize("fit, law, truth", [(model.fit_well, model.well_leakage, WELL),
                                             (model.fit_junction, model.junction_leakage, JUNCTION)])
def test_junction_laws_fitted_back(fit, law, truth):
    fitted, residual = fit(junction_readings(law, truth))
    assert residual < 1e-6
    assert_parameters(fitted, truth, relative=1e-5, absolute=1e-22)


def test_pass_law_fitted_back():
    law = pass_law()
    fitted, residual = model.fit_pass(pass_readings(law))
    assert residual < 1e-8
    assert_parameters(fitted, law, absolute=1e-6)


def test_on_law_fitted_back():
    law = on_law()
    readings = {(name, round(source, 4), well, celsius): model.on_current(law, name, source, well, celsius)
                * float(model.saturation(model.ON_DRAIN, celsius))
                for name in model.PASS_CLASSES[:2] for source in blocks.ON_SOURCES for well in blocks.ON_WELLS
                for celsius in TEMPERATURES}
    fitted, residual = model.fit_on(readings)
    assert residual < 1e-8
    assert_parameters(fitted, law, absolute=1e-6)


def test_output_fitted_back():
    readings = {(round(volts, 3), celsius): model.output_current(OUTPUT, volts, 0.6, celsius)
                for volts in np.arange(0.01, 0.56, 0.02) for celsius in TEMPERATURES}
    fitted, residual = model.fit_output(readings, 0.6)
    assert residual < 1e-3
    for volts, celsius in ((0.03, 0.0), (0.3, 70.0)):
        assert model.output_current(fitted, volts, 0.6, celsius) == pytest.approx(
            model.output_current(OUTPUT, volts, 0.6, celsius), rel=1e-3)


@pytest.mark.parametrize("tree", [CORE_TREE, RAILS_TREE])
def test_mux_amplitudes_fitted_back(tree):
    parameters = everything(tree)
    fitted, residual = model.fit_mux(divider_records(parameters), parameters, 0.6)
    assert residual < 2e-6
    assert_parameters(fitted, AMPLITUDES, relative=1e-3, absolute=0)


def test_feed_fitted_back():
    parameters = everything()
    fitted, residual = model.fit_feed(divider_records(parameters, codes=((0, 0),)), parameters)
    assert residual < 1e-9
    assert_parameters(fitted, FEED, relative=1e-6, absolute=1e-9)


def test_rails_have_no_feed():
    fitted, residual = model.fit_feed(divider_records(everything(RAILS_TREE), codes=((0, 0),)), everything(RAILS_TREE))
    assert residual == 0 and all(value == 0 for value in fitted.values())


def test_rails_fitted_back():
    records = []
    for vcore in (0.26, 0.3, 0.33):
        for lift in (0.0, 0.004):
            for celsius in TEMPERATURES:
                volts = [vcore * (128 - k) / 128 + (lift if k == 64 else 0.0) for k in range(128)]
                rail0, rail1 = model.rails(RAILS_TREE, volts, 0.6, celsius)
                records.append({"vcore": vcore, "celsius": celsius, "node": volts, "rail0": rail0, "rail1": rail1})
    fitted, residual = model.fit_rails("rails", records, 0.6)
    assert residual < 1e-9
    assert fitted["rail1_c10"] == pytest.approx(0.5, rel=1e-6)


# A CHANGE IS SEEN
@pytest.mark.parametrize("name, factor", [("jn_level", 2.0), ("off_range", 0.5), ("out_push", -1.0)])
def test_mux_change_is_seen(name, factor):
    parameters = everything()
    changed = {**parameters, name: parameters[name] * factor}
    fitted, _ = model.fit_mux(divider_records(changed), parameters, 0.6)
    assert fitted[name] == pytest.approx(changed[name], rel=1e-3)
    assert fitted[name] != pytest.approx(parameters[name], rel=0.1)


@pytest.mark.parametrize("name, change", [("src_p00", math.log(2)), ("src_p10", None)])
def test_source_change_is_seen(name, change):
    changed = dict(SOURCE)
    changed[name] = changed[name] + change if change else -changed[name]
    fitted, _ = model.fit_source(source_readings(changed))
    assert fitted[name] == pytest.approx(changed[name], rel=1e-6)


# TREE
def test_matched_levels():
    assert model.matched_levels(5, 5) == 6
    assert model.matched_levels(4, 5) == 0
    assert model.matched_levels(7, 5) == 1
    assert model.matched_levels(13, 5) == 3
    assert model.matched_levels(37, 5) == 5


@pytest.mark.parametrize("tree, dummies", [(CORE_TREE, 120), (RAILS_TREE, 114)])
def test_tree_counts(tree, dummies):
    devices = model.tree(tree, 0, 40)
    kinds = list(devices["kind"])
    assert kinds.count(model.SHORT) + kinds.count(model.LONG) == 126
    assert kinds.count(model.DUMMY) == dummies
    assert kinds.count(model.RANGE) == 1


def test_tree_at_the_top_code():
    # SEL 63 routes n0 onto the upper root, so its off level-6 device joins n0 to n32 and the
    # off RANGE device of range 1 joins n0 to the lower half's routed tap n64
    devices = model.tree(CORE_TREE, 1, 0)
    pairs = {(int(a), int(b), int(kind)) for a, b, kind in zip(devices["first"], devices["second"], devices["kind"])}
    assert (0, 32, model.SHORT) in pairs
    assert (64, 0, model.RANGE) in pairs
    assert (0, 16, model.LONG) in pairs
    devices = model.tree(RAILS_TREE, 1, 0)
    pairs = {(int(a), int(b), int(kind)) for a, b, kind in zip(devices["first"], devices["second"], devices["kind"])}
    assert (0, 32, model.LONG) in pairs


def test_range_well_on_the_output_with_rails():
    devices = model.tree(RAILS_TREE, 0, 10)
    assert devices["well"][-1] == model.OUTPUT_WELL
    devices = model.tree(RAILS_TREE, 1, 10)
    assert devices["well"][-1] == model.UPPER_WELL


def test_currents_balance_in_the_tree():
    # off devices only move current between taps; only junctions and the output take it out
    parameters = {**everything(), "jn_tap": 0.0, "jn_level": 0.0, "out_scale": 0.0, "out_push": 0.0}
    volts = [0.4 * (128 - k) / 128 for k in range(128)]
    currents, path = model.mux_currents(parameters, volts, 1, 63, 0.6, 70.0)
    assert sum(currents) == pytest.approx(0.0, abs=1e-20)
    assert currents[0] > 0 > currents[64]
    assert path < 0          # the off RANGE device feeds the output from n0, more than it draws


# STRING AND MACRO
def test_exact_division_without_leakage():
    parameters = {**everything(), **{name: 0.0 for name in AMPLITUDES}, "well_ln_is25": -200.0, "well_g": 0.0,
                  "feed_a": 0.0, "feed_g": 0.0}
    for range_code, code in ((0, 0), (0, 22), (1, 24), (1, 63)):
        volts, _, vref = model.taps(parameters, 0.37, range_code, code, 0.6, 25.0)
        assert vref == pytest.approx(0.37 * (128 - 64 * range_code - 63 + code) / 128, abs=1e-12)


def test_chain_balances_every_node():
    parameters = everything()
    volts, core, output = model.taps(parameters, 0.45, 1, 40, 0.6, 0.0)
    currents, _ = model.mux_currents(parameters, volts, 1, 40, 0.6, 0.0, output)
    drops = [a - b for a, b in zip(volts, volts[1:] + [0.0])]
    flows = [model.unit_current(parameters, drop, 0.0) for drop in drops]
    for node in range(1, 128):
        out = flows[node] + model.well_leakage(parameters, volts[node], 0.0) + currents[node]
        assert flows[node - 1] == pytest.approx(out, rel=1e-6, abs=1e-21)
    assert core > flows[0]


def test_macro_core_balances():
    parameters = everything()
    vcore, vref = model.macro(parameters, 16, 0, 32, 0.6, 25.0)
    _, drawn, _ = model.taps(parameters, vcore, 0, 32, 0.6, 25.0)
    supplied = model.source_current(parameters, 16, vcore, 0.6, 25.0)
    assert supplied == pytest.approx(model.stack_current(parameters, vcore, 25.0) + drawn, rel=1e-6)
    assert 0.2 < vref < vcore


# BLOCK BENCH NETLISTS
def write_netlist(tmp_path, monkeypatch, text):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(text)
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_mux_structure_of_the_built_tree(tmp_path, monkeypatch):
    text = (ROOT / "circuits" / "tap_mux.spice").read_text()
    write_netlist(tmp_path, monkeypatch, text)
    structure, sizes = blocks.mux_structure()
    assert structure["mux_long_taps"] == 32
    assert sizes["short"][2] < sizes["long"][2] < sizes["dummy"][2]
    form = blocks.mux_form()
    assert form in ("core", "rails")

    # the model's dummies stand where the netlist's do, level by level
    found = {}
    for line in text.splitlines():
        if line.startswith("Xd"):
            level = int(line.split()[0][2:].split("_")[0])
            found[level] = found.get(level, 0) + 1
    tree = {**(RAILS_TREE if form == "rails" else CORE_TREE), **structure}
    devices = model.tree(tree, 0, 21)
    expected = {}
    for a, b, kind in zip(devices["first"], devices["second"], devices["kind"]):
        if kind == model.DUMMY:
            level = int(math.log2(abs(int(a) - int(b)))) + 1 if a != b else 1
            expected[level] = expected.get(level, 0) + 1
    assert sum(found.values()) == sum(expected.values())


def test_mux_structure_fails_on_a_broken_rule(tmp_path, monkeypatch):
    text = (ROOT / "circuits" / "tap_mux.spice").read_text()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Xp2_40 "):
            lines[index] = line.replace(" l=0.5 ", " l=1.5 ")
    write_netlist(tmp_path, monkeypatch, "\n".join(lines))
    with pytest.raises(SimulationError):
        blocks.mux_structure()


def test_unknown_mux_form_fails(tmp_path, monkeypatch):
    write_netlist(tmp_path, monkeypatch, ".subckt tap_mux vdd vss wellx sel0 sel1 sel2 sel3 sel4 sel5 range tap\n.ends\n")
    with pytest.raises(SimulationError):
        blocks.mux_form()


# MISSING OR GARBLED READINGS FAIL
def test_source_with_a_missing_code_fails():
    readings = source_readings(SOURCE)
    readings[0.6, 0.4, 20.0] = readings[0.6, 0.4, 20.0][:1]
    with pytest.raises(model.FitError):
        model.fit_source(readings)


def test_source_with_a_nan_fails():
    readings = source_readings(SOURCE)
    readings[0.6, 0.4, 20.0] = [math.nan, readings[0.6, 0.4, 20.0][1]]
    with pytest.raises(model.FitError):
        model.fit_source(readings)


def test_source_without_the_nominal_supply_fails():
    readings = {key: value for key, value in source_readings(SOURCE).items() if key[0] != 0.6}
    with pytest.raises(model.FitError):
        model.fit_source(readings)


def test_reversed_current_fails():
    readings = string_readings(STRING)
    readings[0.4, 20.0] = (-1e-12, -1e-12)
    with pytest.raises(model.FitError):
        model.fit_string(readings)


def test_empty_stack_fails():
    with pytest.raises(model.FitError):
        model.fit_stack({})


def test_divider_with_a_short_reading_fails():
    parameters = everything()
    records = divider_records(parameters, codes=((0, 0),), cores=(0.3,))
    records[1]["node"] = records[1]["node"][:-1]
    with pytest.raises(model.FitError):
        model.fit_mux(records, parameters, 0.6)


def test_path_fitted_back():
    parameters = everything()
    fitted, residual = model.fit_path(divider_records(parameters, temperatures=(0.0, 35.0, 50.0, 70.0)), parameters, 0.6)
    assert residual < 1e-7
    assert_parameters(fitted, PATH, relative=1e-4)


def test_path_without_a_readable_drop_fails():
    parameters = everything()
    records = divider_records(parameters, codes=((0, 0), (1, 40)))
    for record in records:
        record["vref"] = record["node"][64 * record["range"] + 63 - record["code"]]
    with pytest.raises(model.FitError):
        model.fit_path(records, parameters, 0.6)


def test_table_is_read():
    values = read_table(CASES / "table_good.txt", ["vref", "current"], 2)
    assert values["vref"] == [0.1, 0.11]
    assert values["current"] == [2e-12, 2.5e-12]


@pytest.mark.parametrize("case", ["table_short.txt", "table_garbled.txt", "table_header.txt", "no_such_table.txt"])
def test_bad_table_fails(case):
    with pytest.raises(SimulationError):
        read_table(CASES / case, ["vref", "current"], 2)


def test_sweep_table_from_ngspice(tmp_path):
    session = Session("* divider\nVsupply top 0 1\nR1 top middle 3k\nR2 middle 0 1k\n.end\n", tmp_path)
    values = session.sweep_table("vsupply", 0, 2, 1, {"middle": "v(middle)", "drawn": "-i(vsupply)"})
    session.close()
    assert values["middle"] == pytest.approx([0.0, 0.25, 0.5])
    assert values["drawn"] == pytest.approx([0.0, 0.25e-3, 0.5e-3])
