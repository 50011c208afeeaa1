"""Model bench: the block benches at this corner give the model's parameters, OpenVAF compiles
models/terpico.va, and the model is held against the whole macro on transistors from 0 to 70 C at
nine CTRL, SEL and RANGE sets. Figures named model_* come from the model, transistor_* from the
transistors, error_* from both, fit_* are the block fits' worst residuals and cpu_* the cost of
each step in s of one core."""
import json
import subprocess
import time

from terpico import blocks
from terpico import model as equations
from terpico.bench import ROOT, Macro, model_card, run
from terpico.spice import Session, SimulationError, child_cpu_seconds, corner_value, signoff_inputs

# CTRL, RANGE and SEL of each set: both ends of each range, both ranges at every CTRL
SETS = [(0, 0, 63), (0, 1, 24), (0, 1, 63), (16, 0, 0), (16, 0, 32), (16, 1, 40), (31, 0, 0), (31, 0, 63), (31, 1, 24)]
CHECK_START, CHECK_STOP, CHECK_STEP = 0.0, 70.0, 10.0
VREF = {"vref": "v(vref)"}
CORE_MARGIN = 0.005                     # V, beyond the cores that the sets reach without leakage
AGREEMENT = 2e-5                        # V, compiled model against its own equations
CHECK_SET, CHECK_TEMPERATURE = (0, 1, 24), 70.0


def cpu_seconds():
    return time.process_time() + child_cpu_seconds()


def set_cores(parameters, vdd):
    """Three core voltages for the divider bench, spanning the cores that CTRL 0 and 31 reach
    from 0 to 70 C with the string alone, and a margin."""
    cores = []
    for ctrl in (0, 31):
        for celsius in (CHECK_START, CHECK_STOP):
            low, high = 0.1, vdd - 0.02
            for _ in range(40):
                middle = 0.5 * (low + high)
                drawn = (equations.stack_current(parameters, middle, celsius)
                         + equations.unit_current(parameters, middle / equations.TAPS, celsius))
                if equations.source_current(parameters, ctrl, middle, vdd, celsius) > drawn:
                    low = middle
                else:
                    high = middle
            cores.append(low)
    low, high = min(cores) - CORE_MARGIN, max(cores) + CORE_MARGIN
    return [round(low + index * (high - low) / 2, 3) for index in range(3)]


def fit(folder, vdd, cpu):
    """Runs the block benches and fits every part of the model; returns the parameters and the
    worst residual of each fit."""
    start = cpu_seconds()
    structure, sizes = blocks.mux_structure()
    form = blocks.mux_form()
    readings = {"source": blocks.source(), "stack": blocks.stack(), "string": blocks.string(),
                "well": blocks.nwell(), "pass": blocks.pass_devices(sizes), "on": blocks.on_devices(sizes),
                "junction": blocks.junction(sizes),
                "output": blocks.output(form, vdd)}
    parameters, residuals = dict(structure), {}
    for name, fitter in [("source", equations.fit_source), ("stack", equations.fit_stack),
                         ("string", equations.fit_string), ("well", equations.fit_well),
                         ("pass", equations.fit_pass), ("on", equations.fit_on), ("junction", equations.fit_junction)]:
        fitted, residuals[name] = fitter(readings[name])
        parameters.update(fitted)
    fitted, residuals["output"] = equations.fit_output(readings["output"], vdd)
    parameters.update(fitted)
    cores = set_cores(parameters, vdd)
    form, records, latched = blocks.divider(vdd, cores)
    residuals["divider_left_out"] = len(latched)
    for point in latched:
        print(f"divider point left out, tree off its logic state: {point}")
    cpu["blocks"] = cpu_seconds() - start
    (folder / "readings.json").write_text(json.dumps(
        {"form": form, "cores": cores, "divider": records,
         **{name: [[*key, value] for key, value in values.items()] for name, values in readings.items()}}))

    start = cpu_seconds()
    for name, fitter in [("rails_mv", lambda: equations.fit_rails(form, records, vdd)),
                         ("feed", lambda: equations.fit_feed(records, parameters)),
                         ("mux_mv", lambda: equations.fit_mux(records, parameters, vdd)),
                         ("path_mv", lambda: equations.fit_path(records, parameters, vdd))]:
        fitted, residual = fitter()
        parameters.update(fitted)
        residuals[name] = residual * 1e3 if name.endswith("_mv") else residual
    cpu["fit"] = cpu_seconds() - start
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True))
    return parameters, residuals


def compile_model(folder):
    library = folder / "terpico.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "models" / "terpico.va"), "-o", str(library)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not library.is_file():
        raise SimulationError(f"openvaf failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return library


def sweep_sets(session, set_code, lines=None):
    """vref from 0 to 70 C at each set, in mV. Each sweep starts at 70 C and continues down, so
    that no point starts cold at 0 C; on the transistors every select line must sit near one of
    its logic levels throughout (see blocks.wrong_lines)."""
    probes = dict(VREF)
    if lines:
        probes.update({f"line_{net}": f"v(xdut.xmux.{net})" for net, _ in lines})
        probes.update({f"supply_{net}": "v(vdd)" if supply == "vdd" else f"v(xdut.{supply})" for net, supply in lines})
    readings = {}
    for ctrl, range_code, sel in SETS:
        set_code("ctrl", ctrl)
        set_code("range", range_code)
        set_code("sel", sel)
        sweep = session.sweep_temperature(CHECK_STOP, CHECK_START, -CHECK_STEP, probes)
        for index, wrong in enumerate(blocks.wrong_lines(sweep, lines, range_code, sel) if lines else []):
            if wrong:
                raise SimulationError(f"tap_mux {wrong[0]} at CTRL {ctrl}, range {range_code}, SEL {sel}, "
                                      f"{CHECK_STOP - index * CHECK_STEP:g} C: the macro left its logic state")
        readings[ctrl, range_code, sel] = [value * 1e3 for value in reversed(sweep["vref"])]
    return readings


def main():
    cpu = {}
    _, _, folder = signoff_inputs()
    vdd = corner_value("VDD")
    parameters, residuals = fit(folder, vdd, cpu)
    card = model_card(parameters, "terpico_fit")
    (folder / "terpico_fit.model").write_text(card + "\n")

    # MODEL
    start = cpu_seconds()
    library = compile_model(folder)
    deck = equations.model_deck(card, "terpico_fit", 0, 0, 0, 0, vdd, corner_value("VTRIM"))
    session = Session(deck, folder, "model", init=[f"osdi {library}"])
    model = sweep_sets(session, lambda pin, code: session.alter(f"v{pin}_code", code))
    session.close()
    check = SETS.index(CHECK_SET)
    _, expected = equations.macro(parameters, *CHECK_SET, vdd, CHECK_TEMPERATURE)
    compiled = model[CHECK_SET][int(round((CHECK_TEMPERATURE - CHECK_START) / CHECK_STEP))]
    if not abs(compiled * 1e-3 - expected) <= AGREEMENT:
        raise SimulationError(f"the compiled model gives {compiled:.4f} mV at set {check}, {CHECK_TEMPERATURE:g} C, "
                              f"its equations {expected * 1e3:.4f} mV")
    cpu["model"] = cpu_seconds() - start

    # TRANSISTORS
    start = cpu_seconds()
    macro = Macro("transistors", ctrl_code=0, sel_code=0, trim=0)
    transistors = sweep_sets(macro, macro.set_code, blocks.select_lines())
    macro.close()
    cpu["transistors"] = cpu_seconds() - start

    # COMPARISON
    temperatures = [CHECK_START + index * CHECK_STEP for index in range(len(model[SETS[0]]))]
    rows = ["ctrl,range,sel,temperature_c,model_vref_mv,transistor_vref_mv,error_mv"]
    worst = 0.0
    for key in SETS:
        if len(model[key]) != len(transistors[key]):
            raise SimulationError(f"the model and the transistors gave sweeps of different lengths at {key}")
        errors = [a - b for a, b in zip(model[key], transistors[key])]
        for celsius, ours, theirs, error in zip(temperatures, model[key], transistors[key], errors):
            rows.append(f"{key[0]},{key[1]},{key[2]},{celsius:g},{ours:.4f},{theirs:.4f},{error:.4f}")
        pair_worst = max(errors, key=abs)
        worst = max(worst, abs(pair_worst))
        name = f"ctrl{key[0]}_range{key[1]}_sel{key[2]}"
        for side, readings in (("model", model), ("transistor", transistors)):
            print(f"{side}_spread_{name}_mv = {max(readings[key]) - min(readings[key]):.4f}")
        print(f"error_{name}_mv = {pair_worst:.4f}")
    (folder / "model_vs_transistors.csv").write_text("\n".join(rows) + "\n")
    for name, value in residuals.items():
        print(f"fit_{name} = {value:.4g}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"error_mv = {worst:.4f}")
    print(f"cpu_s = {time.process_time() + child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    run(main, "model", (SimulationError, equations.FitError))
