"""Trim bench: one part trimmed through the readout buffer by the tester's rule, then checked
in the application (buffer off, vdd_trim at 0 V) from 0 to 70 C in 5 C steps. The whole search runs in one
ngspice session, so a mismatch part keeps its draw, and the first reading is taken again at the
end to prove it."""
import argparse
import re
import sys
import time

from terpico import trim
from terpico.bench import ROOT, Macro, run
from terpico.spice import SimulationError, child_cpu_seconds, signoff_inputs

WINDOW_MV = 10.0
CHECK_START, CHECK_STOP, CHECK_STEP = 0.0, 70.0, 5.0
REREAD_LIMIT_MV = 1e-3
BUFFER = {"vbuf": "v(vbuf)"}
OUTPUT = {"vref": "v(vref)", "supply": "-i(vsupply)"}
STACK = "abs(@m.xdut.xstack.xp1.msky130_fd_pr__pfet_01v8_lvt[id])"


JUNCTION_PARAMETERS = {"nwell": ("area", "pj"), "pplus": ("ad", "as", "pd", "ps")}


def top_unit():
    """ngspice's name for the string unit from n0 to n1. A drawn string is simulated from its
    extraction, which renumbers the devices, so the name is found in the cell netlist."""
    _, netlist, _ = signoff_inputs()
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tap_string"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 5 and words[1:5] == ["n1", "n1", "n0", "n0"]:
            return f"@m.xdut.xstring.{words[0].lower()}.{words[5].lower().replace('sky130_fd_pr__', 'msky130_fd_pr__')}"
    raise SimulationError("the cell netlist has no string unit from n0 to n1")


def junction_devices(kind):
    """Instance names, as ngspice knows them, of every junction of one kind that touches the taps."""
    if kind == "nwell":
        return [f"@d.xdut.dwell{unit}" for unit in range(128)]
    names = []
    for line in (ROOT / "circuits" / "tap_mux.spice").read_text().splitlines():
        match = re.match(r"^(X\S+) .* sky130_fd_pr__pfet_01v8_lvt ", line)
        if match:
            names.append(f"@m.xdut.xmux.{match.group(1).lower()}.msky130_fd_pr__pfet_01v8_lvt")
    return names


def double_junctions(macro, kind):
    """Doubles the junction area and perimeter, so the leakage, of one junction kind."""
    for device in junction_devices(kind):
        for parameter in JUNCTION_PARAMETERS[kind]:
            value = macro.session.op_free_read(f"{device}[{parameter}]")
            macro.session.check(macro.session.command([f"alter {device}[{parameter}] = {2 * value:.9g}"]),
                                f"doubling {device}[{parameter}]")


def buffer_mv(macro, celsius):
    return macro.read(celsius, BUFFER)["vbuf"] * 1e3


def tc_readings_mv(macro, celsius):
    """vbuf in mV for every CTRL code at one temperature, SEL 32."""
    return [value * 1e3 for value in macro.sweep_code("ctrl", celsius, BUFFER)["vbuf"]]


def first_reading_mv(macro):
    """The first point of the TC step again (CTRL 0, SEL 32, 25 C), reached the same way."""
    macro.session.temperature(trim.TEMP_LOW_C)
    return macro.session.sweep("vctrl_code", 0, 1, 1, BUFFER)["vbuf"][0] * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--double", choices=sorted(JUNCTION_PARAMETERS),
                        help="double the leakage of one junction kind at the taps")
    arguments = parser.parse_args()
    started = time.process_time()
    macro = Macro("trim", ctrl_code=0, sel_code=trim.TC_SEL, trim=1)
    if arguments.double:
        double_junctions(macro, arguments.double)

    # TC STEP
    low = dict(zip(trim.CTRL_CODES, tc_readings_mv(macro, trim.TEMP_LOW_C)))
    high = dict(zip(trim.CTRL_CODES, tc_readings_mv(macro, trim.TEMP_HIGH_C)))
    first = low[0]
    ctrl = trim.choose_ctrl(trim.tc_differences(low, high))
    macro.set_code("ctrl", ctrl)

    # LEVEL STEP
    def read(sel):
        macro.set_code("sel", sel)
        return buffer_mv(macro, trim.TEMP_LOW_C)

    sel, reading = trim.choose_sel(read, trim.TARGET_MV)
    macro.set_code("sel", sel)

    # APPLICATION CHECK
    macro.tester(False)
    output = macro.session.sweep_temperature(CHECK_START, CHECK_STOP, CHECK_STEP, OUTPUT)
    string = macro.read(70.0, {"unit": f"abs({top_unit()}[id])", "stack": STACK})

    # FIRST POINT AGAIN
    macro.tester(True)
    macro.set_code("sel", trim.TC_SEL)
    again = first_reading_mv(macro)
    macro.close()
    if abs(again - first) > REREAD_LIMIT_MV:
        raise SimulationError(f"the first reading moved from {first:.6f} to {again:.6f} mV: "
                              "the part did not keep its mismatch draw")

    temperatures = [CHECK_START + index * CHECK_STEP for index in range(len(output["vref"]))]
    vref_mv = [value * 1e3 for value in output["vref"]]
    curve = ["temperature_c,vref_mv"] + [f"{celsius:g},{value:.4f}" for celsius, value in zip(temperatures, vref_mv)]
    (signoff_inputs()[2] / "vref_curve.csv").write_text("\n".join(curve) + "\n")
    errors = [abs(value - trim.TARGET_MV) for value in vref_mv]
    at_25c = temperatures.index(25.0)
    error_mv = max(errors)
    print(f"ctrl_code = {ctrl}")
    print(f"sel_code = {sel}")
    print(f"trim_reading_mv = {reading:.3f}")
    print(f"tc_mv = {max(vref_mv) - min(vref_mv):.4f}")
    print(f"error_mv = {error_mv:.4f}")
    print(f"error_25c_mv = {errors[at_25c]:.4f}")
    print(f"within = {1 if error_mv <= WINDOW_MV else 0}")
    print(f"power_pw = {output['supply'][at_25c] * macro.vdd * 1e12:.2f}")
    print(f"string_ratio = {string['unit'] / (string['unit'] + string['stack']):.4f}")
    print(f"cpu_s = {time.process_time() - started + child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    run(main, "trim", (SimulationError, trim.TrimError))
