"""Trim bench: one part trimmed through the readout buffer by the tester's rule, then checked
in the application (buffer off, vdd_trim at 0 V) from 0 to 70 C. The whole search runs in one
ngspice session, so a mismatch part keeps its draw, and the first reading is taken again at the
end to prove it."""
import sys
import time

from terpico import trim
from terpico.bench import Macro
from terpico.spice import SimulationError, child_cpu_seconds

WINDOW_MV = 10.0
CHECK_TEMPERATURES = sorted({float(celsius) for celsius in range(0, 71, 10)} | {25.0})
REREAD_LIMIT_MV = 1e-3
BUFFER = {"vbuf": "v(vbuf)"}
OUTPUT = {"vref": "v(vref)", "supply": "-i(vsupply)"}
STRING = {"unit": "abs(@m.xdut.xstring.xu0.msky130_fd_pr__pfet_01v8_lvt[id])",
          "stack": "abs(@m.xdut.xstack.xp1.msky130_fd_pr__pfet_01v8_lvt[id])"}


def buffer_mv(macro, celsius):
    return macro.read(celsius, BUFFER)["vbuf"] * 1e3


def main():
    started = time.process_time()
    macro = Macro("trim", ctrl_code=0, sel_code=trim.TC_SEL, trim=1)
    first = buffer_mv(macro, trim.TEMP_LOW_C)

    # TC STEP
    low, high = {}, {}
    for code in trim.CTRL_CODES:
        macro.set_code("ctrl", code)
        low[code] = first if code == 0 else buffer_mv(macro, trim.TEMP_LOW_C)
        high[code] = buffer_mv(macro, trim.TEMP_HIGH_C)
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
    output = {celsius: macro.read(celsius, OUTPUT) for celsius in CHECK_TEMPERATURES}
    string = macro.read(70.0, STRING)

    # FIRST POINT AGAIN
    macro.tester(True)
    macro.set_code("ctrl", 0)
    macro.set_code("sel", trim.TC_SEL)
    again = buffer_mv(macro, trim.TEMP_LOW_C)
    macro.close()
    if abs(again - first) > REREAD_LIMIT_MV:
        raise SimulationError(f"the first reading moved from {first:.6f} to {again:.6f} mV: "
                              "the part did not keep its mismatch draw")

    vref_mv = [output[celsius]["vref"] * 1e3 for celsius in CHECK_TEMPERATURES]
    errors = [abs(value - trim.TARGET_MV) for value in vref_mv]
    error_mv = max(errors)
    print(f"ctrl_code = {ctrl}")
    print(f"sel_code = {sel}")
    print(f"trim_reading_mv = {reading:.3f}")
    print(f"tc_mv = {max(vref_mv) - min(vref_mv):.4f}")
    print(f"error_mv = {error_mv:.4f}")
    print(f"error_25c_mv = {errors[CHECK_TEMPERATURES.index(25.0)]:.4f}")
    print(f"within = {1 if error_mv <= WINDOW_MV else 0}")
    print(f"power_pw = {output[25.0]['supply'] * macro.vdd * 1e12:.2f}")
    print(f"string_ratio = {string['unit'] / (string['unit'] + string['stack']):.4f}")
    print(f"cpu_s = {time.process_time() - started + child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, trim.TrimError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
