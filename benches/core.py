"""Core bench: Vcore at 25 and 65 C for every CTRL code, the sign change of its slope, and
Vcore at the TC-zero code. Also prints the 0 to 70 C spread at CTRL 0, 16 and 31."""
import sys

from terpico.bench import Macro, run
from terpico.spice import signoff_inputs

TC_LOW, TC_HIGH = 25.0, 65.0
VCORE = {"vcore": "v(xdut.n0)"}


def zero_crossing(slopes):
    """Fractional CTRL code where the slope (a list indexed by code) first changes sign, or None."""
    for code in range(len(slopes) - 1):
        low, high = slopes[code], slopes[code + 1]
        if low == 0:
            return float(code)
        if (low < 0) != (high < 0):
            return code + low / (low - high)
    return None


def main():
    macro = Macro("core")
    vcore = {}
    for celsius in (0.0, TC_LOW, TC_HIGH, 70.0):
        for code, value in enumerate(macro.sweep_code("ctrl", celsius, VCORE)["vcore"]):
            vcore[code, celsius] = value
    macro.close()
    rows = ["ctrl,temperature_c,vcore_mv"] + [f"{code},{celsius:g},{value * 1e3:.4f}" for (code, celsius), value in sorted(vcore.items())]
    (signoff_inputs()[2] / "core_curve.csv").write_text("\n".join(rows) + "\n")
    spread = {}
    for code in (0, 16, 31):
        values = [vcore[code, celsius] for celsius in (0.0, TC_LOW, TC_HIGH, 70.0)]
        spread[code] = max(values) - min(values)

    slopes = [(vcore[code, TC_HIGH] - vcore[code, TC_LOW]) / (TC_HIGH - TC_LOW) for code in range(32)]
    print(f"slope_ctrl0_uv_k = {slopes[0] * 1e6:.2f}")
    print(f"slope_ctrl16_uv_k = {slopes[16] * 1e6:.2f}")
    print(f"slope_ctrl31_uv_k = {slopes[31] * 1e6:.2f}")
    for code, value in spread.items():
        print(f"spread_ctrl{code}_mv = {value * 1e3:.3f}")
    zero = zero_crossing(slopes)
    if zero is None:
        print("the core slope keeps one sign over the CTRL range", file=sys.stderr)
        print("zero_code = -1")
        return 0
    below = int(zero)
    above = min(below + 1, 31)
    fraction = zero - below
    at_zero = vcore[below, TC_LOW] + fraction * (vcore[above, TC_LOW] - vcore[below, TC_LOW])
    print(f"zero_code = {zero:.2f}")
    print(f"vcore_zero_mv = {at_zero * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    run(main, "core")
