"""Trims a population of model parts at each corner with the tester's rule and writes the record.

The nominal parameters come from the model bench's fit at each corner, and the mismatch spreads
from transistor mismatch runs of the blocks (the spread and buffer_offset benches), all run by
`make population` through signoff beforehand."""
import argparse
import json
import math
import re
import statistics
import tomllib
from pathlib import Path

from terpico import trim
from terpico.bench import ROOT, model_card
from terpico.model import model_deck
from terpico.model import thermal_voltage
from terpico.spice import Session, SimulationError

# each corner's temperature (where the mismatch runs are made) and trim supply
CORNERS = {corner["name"]: (float(corner["temp"]), float(corner["params"]["vtrim"]))
           for corner in tomllib.loads((ROOT / "signoff" / "terpico.limits.toml").read_text())["corner"]}
SOURCE_INVERSE_SLOPE = 0.75
WINDOW_MV = 10.0
CHECK = (0.0, 70.0, 5.0)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def printed(folder, name):
    """Every value printed under name in a run folder's logs."""
    values = []
    for log in sorted(Path(folder).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) == name:
                values.append(float(match.group(2)))
    return values


def sample_values(root, bench, corner, name):
    folders = sorted(Path(root).glob(f"spec/{bench}/{corner}*_sample_*"))
    values = [value for folder in folders for value in printed(folder, name)]
    if len(values) < 2:
        raise SimulationError(f"fewer than two samples of {name} in {root} at {corner}")
    return values


def corner_parameters(build, corner):
    fits = sorted(Path(build, "fit").glob(f"spec/model/{corner}*/parameters.json"))
    if len(fits) != 1:
        raise SimulationError(f"expected one model fit at {corner} under {build}/fit, found {len(fits)}")
    parameters = json.loads(fits[0].read_text())
    vt = float(thermal_voltage(CORNERS[corner][0]))
    string = sample_values(Path(build, "spread"), "spread", corner, "string_log_sigma")
    source = sample_values(Path(build, "spread"), "spread", corner, "source_log_sigma")
    stack = sample_values(Path(build, "spread"), "spread", corner, "stack_log_current")
    stack_slope = sample_values(Path(build, "spread"), "spread", corner, "stack_log_slope")
    offset = sample_values(Path(build, "offset"), "buffer_offset", corner, "offset_mv")
    spreads = {"str_sigma_vth": statistics.mean(string) * vt / parameters["str_x1"],
               "src_sigma_vth": statistics.mean(source) * vt / SOURCE_INVERSE_SLOPE,
               "src_inv_n": SOURCE_INVERSE_SLOPE,
               "stk_sigma": statistics.stdev(stack) / statistics.mean(stack_slope),
               "buf_sigma": statistics.stdev(offset) * 1e-3,
               "buf_offset": statistics.mean(offset) * 1e-3}
    parameters.update(spreads)
    return parameters, spreads, {"string": len(string), "stack": len(stack), "offset": len(offset)}


def trim_part(session, seed, vtrim):
    session.check(session.command([f"alter ndut seed={seed}"]), f"part {seed}")
    session.alter("vtrim", vtrim)
    session.alter("vtrim_en", vtrim)
    session.alter("ibias", 1e-6)
    session.alter("vsel_code", trim.TC_SEL)

    # TC STEP
    readings = {}
    for celsius in (trim.TEMP_LOW_C, trim.TEMP_HIGH_C):
        session.temperature(celsius)
        sweep = session.sweep_table("vctrl_code", 0, 31, 1, {"vbuf": "v(vbuf)"})
        readings[celsius] = dict(zip(trim.CTRL_CODES, [value * 1e3 for value in sweep["vbuf"]]))
    ctrl = trim.choose_ctrl(trim.tc_differences(readings[trim.TEMP_LOW_C], readings[trim.TEMP_HIGH_C]))
    session.alter("vctrl_code", ctrl)

    # LEVEL STEP
    session.temperature(trim.TEMP_LOW_C)
    sweep = session.sweep_table("vsel_code", 0, 63, 1, {"vbuf": "v(vbuf)"})
    levels = [value * 1e3 for value in sweep["vbuf"]]
    sel, reading = trim.choose_sel(lambda code: levels[code], trim.TARGET_MV)
    session.alter("vsel_code", sel)

    # APPLICATION
    session.alter("vtrim", 0.0)
    session.alter("vtrim_en", 0.0)
    session.alter("ibias", 0.0)
    output = session.sweep_table("temp", *CHECK, {"vref": "v(vref)"})["vref"]
    errors = [abs(value * 1e3 - trim.TARGET_MV) for value in output]
    return {"seed": seed, "ctrl": ctrl, "sel": sel, "reading_mv": reading,
            "error_mv": max(errors), "tc_mv": (max(output) - min(output)) * 1e3,
            "error_25c_mv": errors[int((25.0 - CHECK[0]) / CHECK[2])]}


def run_corner(build, corner, parts, vdd, vtrim):
    parameters, spreads, counts = corner_parameters(build, corner)
    folder = Path(build, "parts", corner)
    library = Path(build, "terpico.osdi").resolve()
    deck = model_deck(model_card(parameters, "terpico_part"), "terpico_part", 0, 0, trim.TC_SEL, 1, vdd, vtrim, "seed=1")
    session = Session(deck, folder, "population", init=[f"osdi {library}"])
    results = []
    for seed in range(1, parts + 1):
        try:
            results.append(trim_part(session, seed, vtrim))
        except (SimulationError, trim.TrimError) as failure:
            results.append({"seed": seed, "failure": str(failure)})
    session.close()
    rows = ["seed,ctrl,sel,reading_mv,error_mv,error_25c_mv,tc_mv,failure"]
    for part in results:
        rows.append(",".join(str(part.get(key, "")) for key in
                             ("seed", "ctrl", "sel", "reading_mv", "error_mv", "error_25c_mv", "tc_mv", "failure")))
    Path(build, f"parts_{corner}.csv").write_text("\n".join(rows) + "\n")
    return results, spreads, counts


def percentile(values, share):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, int(math.ceil(share * len(ordered))) - 1)]


def summary(corner, results, spreads, counts):
    trimmed = [part for part in results if "failure" not in part]
    failed = [part for part in results if "failure" in part]
    errors = [part["error_mv"] for part in trimmed]
    within = sum(error <= WINDOW_MV for error in errors)
    ctrl = [part["ctrl"] for part in trimmed]
    sel = [part["sel"] for part in trimmed]
    return {"corner": corner, "parts": len(results), "within": within, "failed": len(failed),
            "failures": failed[:5], "median": statistics.median(errors) if errors else math.nan,
            "p99": percentile(errors, 0.99) if errors else math.nan, "worst": max(errors, default=math.nan),
            "ctrl_range": (min(ctrl, default=-1), max(ctrl, default=-1)),
            "sel_range": (min(sel, default=-1), max(sel, default=-1)),
            "ctrl_ends": (ctrl.count(0), ctrl.count(31)), "sel_ends": (sel.count(0), sel.count(63)),
            "spreads": spreads, "counts": counts,
            "outside": sorted((part for part in trimmed if part["error_mv"] > WINDOW_MV),
                              key=lambda part: -part["error_mv"])[:5]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/population")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    arguments = parser.parse_args()
    corners = arguments.corner or list(CORNERS)
    summaries = []
    for corner in corners:
        results, spreads, counts = run_corner(arguments.build, corner, arguments.parts, 0.6, CORNERS[corner][1])
        summaries.append(summary(corner, results, spreads, counts))
        print(json.dumps(summaries[-1], default=str))
    Path(arguments.build, "summary.json").write_text(json.dumps(summaries, indent=1, default=str))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
