import math
from pathlib import Path

import numpy as np
import pytest

from terpico import model
from terpico.spice import SimulationError, Session, read_table

CASES = Path(__file__).parent / "cases"
TEMPERATURES = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
CORES = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]

# A typical corner's parameters, rounded (the fits of the block benches give figures like these)
SOURCE = {f"src_p{i}{j}": value for (i, j), value in {
    (0, 0): -23.2, (0, 1): -7.5, (0, 2): -0.8, (0, 3): 0.3, (1, 0): 0.06, (1, 1): -0.03, (1, 2): 0.01,
    (1, 3): 0.0, (2, 0): -2e-4, (2, 1): 1e-4, (2, 2): 0.0, (2, 3): 0.0, (3, 0): 4e-7, (3, 1): 0.0,
    (3, 2): 0.0, (3, 3): 0.0}.items()}
SOURCE.update(src_v1=0.04, src_v2=-0.01, src_vt=1e-4)
STACK = {f"stk_p{i}{j}": 0.0 for i in range(5) for j in range(5)}
STACK.update(stk_p00=-20.7, stk_p01=15.2, stk_p02=-3.0, stk_p10=0.09, stk_p11=-0.05, stk_p20=-3e-4)
STRING = {"str_ln_is25": -27.0, "str_t1": 0.087, "str_t2": -2.7e-4, "str_inv_n": 0.97}
WELL = {"well_ln_is25": -38.5, "well_t1": 0.15, "well_t2": -6e-5}
LEAKS = {f"{name}{suffix}": value for name, amplitude in
         [("mux_tap", 4e-17), ("mux_level", 7e-17), ("out_a", -1e-15), ("out_b", -7.6e-16)]
         for suffix, value in (("25", amplitude), ("_t1", 0.124), ("_t2", -2e-4))}


def source_readings(parameters):
    return {(vdd, vcore, celsius): [model.source_current(parameters, code, vcore, vdd, celsius) for code in range(32)]
            for vdd in (0.6, 1.2, 1.8) for vcore in CORES for celsius in TEMPERATURES}


def stack_readings(parameters):
    """Core voltage at forced currents, found by bisection on the stack's own law."""
    readings = {}
    for celsius in TEMPERATURES:
        for volts in np.linspace(0.16, 0.59, 12):
            readings[model.stack_current(parameters, volts, celsius), celsius] = volts
    return readings


def string_readings(parameters):
    return {(vcore, celsius): (model.unit_current(parameters, vcore / 128, celsius),) * 2
            for vcore in CORES for celsius in TEMPERATURES}


def well_readings(parameters):
    return {(round(volts, 3), celsius): model.well_leakage(parameters, volts, celsius)
            for volts in np.arange(0.0, 0.61, 0.05) for celsius in TEMPERATURES}


def divider_readings(parameters):
    readings = {}
    for vcore in (0.3, 0.4, 0.5):
        for celsius in TEMPERATURES:
            readings[vcore, celsius] = [model.divider(parameters, vcore, 63 - code, 0.6, celsius) for code in CODES]
    return readings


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
    fitted, _ = model.fit_string(string_readings(STRING))
    assert_parameters(fitted, STRING)


def test_well_fitted_back():
    fitted, _ = model.fit_well(well_readings(WELL))
    assert_parameters(fitted, WELL)


def test_divider_fitted_back_within_a_microvolt():
    parameters = {**STRING, **WELL, **LEAKS}
    fitted, residual = model.fit_divider(divider_readings(parameters), CODES, {**STRING, **WELL}, 0.6)
    assert residual < 1e-6
    assert_parameters(fitted, LEAKS, relative=1e-3, absolute=0)


# A FACTOR OF 2 OR A SWAPPED SIGN IS SEEN
@pytest.mark.parametrize("name, change", [("src_p00", math.log(2)), ("src_p10", None), ("src_p01", None)])
def test_source_change_is_seen(name, change):
    changed = dict(SOURCE)
    changed[name] = changed[name] + change if change else -changed[name]
    fitted, _ = model.fit_source(source_readings(changed))
    assert fitted[name] != pytest.approx(SOURCE[name], rel=1e-3)
    assert fitted[name] == pytest.approx(changed[name], rel=1e-6)


@pytest.mark.parametrize("name, factor", [("stk_p01", 2.0), ("stk_p10", -1.0)])
def test_stack_change_is_seen(name, factor):
    changed = dict(STACK)
    changed[name] *= factor
    fitted, _ = model.fit_stack(stack_readings(changed))
    assert fitted[name] != pytest.approx(STACK[name], rel=1e-3)
    assert fitted[name] == pytest.approx(changed[name], rel=1e-6)


@pytest.mark.parametrize("name, factor", [("mux_level25", 2.0), ("out_a25", -1.0), ("mux_tap25", -1.0)])
def test_leak_change_is_seen(name, factor):
    changed = {**LEAKS}
    changed[name] *= factor
    fitted, _ = model.fit_divider(divider_readings({**STRING, **WELL, **changed}), CODES, {**STRING, **WELL}, 0.6)
    assert fitted[name] == pytest.approx(changed[name], rel=1e-3, abs=0)
    assert fitted[name] != pytest.approx(LEAKS[name], rel=0.1, abs=0)


def test_well_factor_of_two_moves_the_division():
    # The n-well law is taken as known by the divider fit, so a doubled n-well would show up as
    # a different mux fit, never as an unchanged one.
    readings = divider_readings({**STRING, **WELL, **LEAKS})
    doubled = {**WELL, "well_ln_is25": WELL["well_ln_is25"] + math.log(2)}
    fitted, _ = model.fit_divider(readings, CODES, {**STRING, **doubled}, 0.6)
    assert fitted["mux_tap25"] != pytest.approx(LEAKS["mux_tap25"], rel=0.01, abs=0)


def test_matched_levels():
    assert model.matched_levels(5, 5) == 6
    assert model.matched_levels(4, 5) == 0
    assert model.matched_levels(7, 5) == 1
    assert model.matched_levels(13, 5) == 3
    assert model.matched_levels(37, 5) == 5


def test_exact_division_without_leakage():
    parameters = {**STRING, **WELL, **{name: 0.0 for name in LEAKS if name.endswith("25")},
                  **{name: 0.0 for name in LEAKS if not name.endswith("25")}}
    parameters["well_ln_is25"] = -200.0
    for code in (0, 22, 63):
        vref = model.divider(parameters, 0.37, 63 - code, 0.6, 25.0)
        assert vref == pytest.approx(0.37 * (65 + code) / 128, abs=1e-12)


# MISSING OR GARBLED READINGS FAIL
def test_source_with_a_missing_code_fails():
    readings = source_readings(SOURCE)
    readings[0.6, 0.4, 25.0 if (0.6, 0.4, 25.0) in readings else 20.0] = [1e-12] * 31
    with pytest.raises(model.FitError):
        model.fit_source(readings)


def test_source_with_a_nan_fails():
    readings = source_readings(SOURCE)
    readings[0.6, 0.4, 20.0] = [math.nan] + readings[0.6, 0.4, 20.0][1:]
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


def test_divider_with_a_short_row_fails():
    readings = divider_readings({**STRING, **WELL, **LEAKS})
    readings[0.4, 30.0] = readings[0.4, 30.0][:-1]
    with pytest.raises(model.FitError):
        model.fit_divider(readings, CODES, {**STRING, **WELL}, 0.6)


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
