"""Trim bench: one part trimmed in both ranges through the readout buffer by the tester's rule,
then checked in the application (buffer off, vdd_trim at 0 V) from 0 to 70 C in 5 C steps. The
whole search runs in one ngspice session, so a mismatch part keeps its draw, and the first
reading is taken again at the end to prove it."""
import argparse
import re
import sys
import time

from terpico import trim
from terpico.bench import ROOT, Macro, run
from terpico.curve import COLUMNS as CURVE_COLUMNS
from terpico.spice import SimulationError, child_cpu_seconds, signoff_inputs

WINDOW_MV = {0: 10.0, 1: 6.0}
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


class TcReader:
    """The TC search's read(temperature, ctrl): vbuf in mV at SEL 32. Both temperatures of a code
    come from one sweep from 25 to 65 C, whose second point continues from the first, so the
    search's second reading of a code costs a fraction of a cold start. The first reading is
    kept, so that it can be taken again at the end."""

    def __init__(self, macro):
        self.macro = macro
        self.first = None
        self.readings = {}

    def _sweep(self, ctrl):
        self.macro.set_code("ctrl", ctrl)
        step = trim.TEMP_HIGH_C - trim.TEMP_LOW_C
        values = self.macro.sweep_temperature(trim.TEMP_LOW_C, trim.TEMP_HIGH_C, step, BUFFER)["vbuf"]
        return dict(zip((trim.TEMP_LOW_C, trim.TEMP_HIGH_C), (value * 1e3 for value in values)))

    def __call__(self, celsius, ctrl):
        if ctrl not in self.readings:
            self.readings[ctrl] = self._sweep(ctrl)
        value = self.readings[ctrl][celsius]
        if self.first is None:
            self.first = (celsius, ctrl, value)
        return value

    def again(self):
        """The first reading again, at the same codes and by the same kind of analysis."""
        celsius, ctrl, _ = self.first
        self.macro.set_code("range", trim.TC_RANGE)
        self.macro.set_code("sel", trim.TC_SEL)
        return self._sweep(ctrl)[celsius]


def level_step(macro, range_code, start=None):
    """The range's SEL code nearest its target at 25 C, read through the buffer."""
    macro.set_code("range", range_code)

    def read(sel):
        macro.set_code("sel", sel)
        return buffer_mv(macro, trim.TEMP_LOW_C)

    return trim.choose_sel(read, trim.RANGE_TARGETS_MV[range_code], start, trim.RANGE_SEL_CODES[range_code])


def application_mv(macro, range_code, sel):
    """vref in mV from 0 to 70 C at the range's trimmed code, tester off, with the supply current."""
    macro.set_code("range", range_code)
    macro.set_code("sel", sel)
    output = macro.sweep_temperature(CHECK_START, CHECK_STOP, CHECK_STEP, OUTPUT)
    return [value * 1e3 for value in output["vref"]], output["supply"]


def figures(prefix, range_code, sel, reading, vref_mv, at_25c):
    """The printed figures of one range's trimmed part."""
    errors = [abs(value - trim.RANGE_TARGETS_MV[range_code]) for value in vref_mv]
    error_mv = max(errors)
    return {
        f"{prefix}sel_code": f"{sel}",
        f"{prefix}trim_reading_mv": f"{reading:.3f}",
        f"{prefix}tc_mv": f"{max(vref_mv) - min(vref_mv):.4f}",
        f"{prefix}error_mv": f"{error_mv:.4f}",
        f"{prefix}error_25c_mv": f"{errors[at_25c]:.4f}",
        f"{prefix}within": f"{1 if error_mv <= WINDOW_MV[range_code] else 0}",
    }


def compare_tc(macro, mark):
    """The bisected TC search and the full sweep of both temperatures on one part, in one session."""
    read = TcReader(macro)
    search = trim.search_ctrl(read)
    mark("bisect")

    low = dict(zip(trim.CTRL_CODES, tc_readings_mv(macro, trim.TEMP_LOW_C)))
    high = dict(zip(trim.CTRL_CODES, tc_readings_mv(macro, trim.TEMP_HIGH_C)))
    swept = trim.tc_differences(low, high)
    ctrl = trim.choose_ctrl(swept)
    mark("sweep")

    again = read.again()
    mark("reread")
    macro.close()
    check_reread(read.first[2], again)

    rising = all(swept[code + 1] > swept[code] for code in trim.CTRL_CODES[:-1])
    gap = max(abs(search.differences[code] - swept[code]) for code in search.differences)
    return {
        "ctrl_bisect": f"{search.ctrl}",
        "ctrl_sweep": f"{ctrl}",
        "tc_agree": f"{1 if search.ctrl == ctrl else 0}",
        "tc_bisected": f"{1 if search.bisected else 0}",
        "tc_points": f"{search.readings}",
        "sweep_rising": f"{1 if rising else 0}",
        "tc_bisect_mv": f"{search.differences[search.ctrl]:.4f}",
        "tc_sweep_mv": f"{swept[ctrl]:.4f}",
        "tc_gap_uv": f"{gap * 1e3:.2f}",
    }


def check_reread(first, again):
    if abs(again - first) > REREAD_LIMIT_MV:
        raise SimulationError(f"the first reading moved from {first:.6f} to {again:.6f} mV: "
                              "the part did not keep its mismatch draw")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--double", choices=sorted(JUNCTION_PARAMETERS),
                        help="double the leakage of one junction kind at the taps")
    parser.add_argument("--compare-tc", action="store_true",
                        help="run the bisected TC search and the full sweep on the part, and nothing else")
    arguments = parser.parse_args()
    started = time.process_time()
    macro = Macro("trim", ctrl_code=0, sel_code=trim.TC_SEL, trim=1)
    steps = {}
    marked = [0.0]

    def mark(step):
        """ngspice's CPU since the last mark, so the printed figures show where a part's time goes."""
        now = macro.session.cpu_seconds()
        steps[f"cpu_{step}_s"] = f"{now - marked[0]:.1f}"
        marked[0] = now

    if arguments.double:
        double_junctions(macro, arguments.double)
    mark("setup")

    if arguments.compare_tc:
        printed = compare_tc(macro, mark)
        printed["cpu_s"] = f"{time.process_time() - started + child_cpu_seconds():.1f}"
        printed.update(steps)
        for name, value in printed.items():
            print(f"{name} = {value}")
        return 0

    # TC STEP
    read = TcReader(macro)
    search = trim.search_ctrl(read)
    ctrl = search.ctrl
    macro.set_code("ctrl", ctrl)
    mark("tc_step")

    # LEVEL STEPS
    # Range 0's search starts where the TC step's reading at SEL 32 puts 250 mV, and range 1's
    # where the string ratio puts half of range 0's tap. Each walks to the nearest code.
    sel0, reading0 = level_step(macro, 0, trim.range0_start(read.readings[ctrl][trim.TEMP_LOW_C]))
    mark("level0")
    sel1, reading1 = level_step(macro, 1, trim.range1_start(sel0))
    mark("level1")

    # APPLICATION CHECK
    macro.tester(False)
    vref1_mv, _ = application_mv(macro, 1, sel1)
    vref0_mv, supply = application_mv(macro, 0, sel0)
    string = macro.read(70.0, {"unit": f"abs({top_unit()}[id])", "stack": STACK})
    mark("check")

    # FIRST POINT AGAIN
    macro.tester(True)
    again = read.again()
    mark("reread")
    macro.close()
    check_reread(read.first[2], again)

    temperatures = [CHECK_START + index * CHECK_STEP for index in range(len(vref0_mv))]
    curve = [",".join(CURVE_COLUMNS)]
    curve += [f"{celsius:g},{value0:.4f},{value1:.4f}" for celsius, value0, value1 in zip(temperatures, vref0_mv, vref1_mv)]
    (signoff_inputs()[2] / "vref_curve.csv").write_text("\n".join(curve) + "\n")
    at_25c = temperatures.index(25.0)
    printed = {"ctrl_code": f"{ctrl}"}
    printed.update(figures("", 0, sel0, reading0, vref0_mv, at_25c))
    printed.update(figures("range1_", 1, sel1, reading1, vref1_mv, at_25c))
    printed["power_pw"] = f"{supply[at_25c] * macro.vdd * 1e12:.2f}"
    printed["string_ratio"] = f"{string['unit'] / (string['unit'] + string['stack']):.4f}"
    printed["tc_points"] = f"{search.readings}"
    printed["tc_bisected"] = f"{1 if search.bisected else 0}"
    printed["cpu_s"] = f"{time.process_time() - started + child_cpu_seconds():.1f}"
    printed.update(steps)
    for name, value in printed.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run(main, "trim", (SimulationError, trim.TrimError))
