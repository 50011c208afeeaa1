"""Model bench: the block benches at this corner give the model's parameters, OpenVAF compiles
models/terpico.va, and the model is held against the whole macro on transistors from 0 to 70 C at
nine CTRL and SEL pairs. Figures named model_* come from the model, transistor_* from the
transistors, error_* from both, and fit_* are the block fits' worst residuals (ln of a current,
or mV for the divider)."""
import json
import subprocess
import time

from terpico import blocks
from terpico import model as equations
from terpico.bench import ROOT, Macro, model_card, model_deck, run
from terpico.spice import Session, SimulationError, child_cpu_seconds, corner_value, signoff_inputs

PAIRS = [(ctrl, sel) for ctrl in (0, 16, 31) for sel in (0, 32, 63)]
CHECK_START, CHECK_STOP, CHECK_STEP = 0.0, 70.0, 10.0
VREF = {"vref": "v(vref)"}


def fit(folder, vdd):
    """Runs the block benches and fits every part of the model; returns the parameters and the
    worst residual of each fit."""
    parameters, residuals = {}, {}
    for name, (fitted, residual) in [("source", equations.fit_source(blocks.source())),
                                     ("stack", equations.fit_stack(blocks.stack())),
                                     ("string", equations.fit_string(blocks.string())),
                                     ("well", equations.fit_well(blocks.nwell()))]:
        parameters.update(fitted)
        residuals[name] = residual
    fitted, residual = equations.fit_divider(blocks.divider(vdd), blocks.DIVIDER_CODES, parameters, vdd)
    parameters.update(fitted)
    residuals["divider_mv"] = residual * 1e3
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True))
    return parameters, residuals


def compile_model(folder):
    library = folder / "terpico.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "models" / "terpico.va"), "-o", str(library)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not library.is_file():
        raise SimulationError(f"openvaf failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return library


def sweep_pairs(session, set_code):
    """vref from 0 to 70 C at each pair, in mV."""
    readings = {}
    for ctrl, sel in PAIRS:
        set_code("ctrl", ctrl)
        set_code("sel", sel)
        sweep = session.sweep_temperature(CHECK_START, CHECK_STOP, CHECK_STEP, VREF)
        readings[ctrl, sel] = [value * 1e3 for value in sweep["vref"]]
    return readings


def main():
    started = time.process_time()
    _, _, folder = signoff_inputs()
    vdd = corner_value("VDD")
    parameters, residuals = fit(folder, vdd)
    card = model_card(parameters, "terpico_fit")
    (folder / "terpico_fit.model").write_text(card + "\n")
    library = compile_model(folder)

    # MODEL
    deck = model_deck(card, "terpico_fit", 0, 0, 0, vdd, corner_value("VTRIM"))
    session = Session(deck, folder, "model", init=[f"osdi {library}"])
    model = sweep_pairs(session, lambda pin, code: session.alter(f"v{pin}_code", code))
    session.close()

    # TRANSISTORS
    macro = Macro("transistors", ctrl_code=0, sel_code=0, trim=0)
    transistors = sweep_pairs(macro.session, macro.set_code)
    macro.close()

    # COMPARISON
    temperatures = [CHECK_START + index * CHECK_STEP for index in range(len(model[PAIRS[0]]))]
    rows = ["ctrl,sel,temperature_c,model_vref_mv,transistor_vref_mv,error_mv"]
    worst = 0.0
    for ctrl, sel in PAIRS:
        if len(model[ctrl, sel]) != len(transistors[ctrl, sel]):
            raise SimulationError(f"the model and the transistors gave sweeps of different lengths at {ctrl}/{sel}")
        errors = [a - b for a, b in zip(model[ctrl, sel], transistors[ctrl, sel])]
        for celsius, ours, theirs, error in zip(temperatures, model[ctrl, sel], transistors[ctrl, sel], errors):
            rows.append(f"{ctrl},{sel},{celsius:g},{ours:.4f},{theirs:.4f},{error:.4f}")
        pair_worst = max(errors, key=abs)
        worst = max(worst, abs(pair_worst))
        for side, readings in (("model", model), ("transistor", transistors)):
            spread = max(readings[ctrl, sel]) - min(readings[ctrl, sel])
            print(f"{side}_spread_ctrl{ctrl}_sel{sel}_mv = {spread:.4f}")
        print(f"error_ctrl{ctrl}_sel{sel}_mv = {pair_worst:.4f}")
    (folder / "model_vs_transistors.csv").write_text("\n".join(rows) + "\n")
    for name, value in residuals.items():
        print(f"fit_{name} = {value:.4g}")
    print(f"error_mv = {worst:.4f}")
    print(f"cpu_s = {time.process_time() - started + child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    run(main, "model", (SimulationError, equations.FitError))
