import math
import numbers
import operator
from dataclasses import dataclass

# CODES AND CONDITIONS
CTRL_CODES = range(32)
SEL_CODES = range(64)
CTRL_CENTRE = 16
TC_SEL = 32
TEMP_LOW_C = 25.0
TEMP_HIGH_C = 65.0
TEMP_TOLERANCE_C = 0.5
TARGET_MV = 250.0

# Tester readings arrive as decimal text, so a tie that is exact in decimal can
# differ by a few ulps once subtracted in binary. Differences below this are ties.
TIE_MV = 1e-9


class TrimError(ValueError):
    """A trim input is missing, out of range or inconsistent."""


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{what} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise TrimError(f"{what} is not finite: {value!r}")
    return number


def _code(value, codes, name):
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not hasattr(value, "__index__"):
        raise TrimError(f"{name} code {value!r} is not an integer")
    value = operator.index(value)
    if value not in codes:
        raise TrimError(f"{name} code {value} is outside {codes.start}..{codes.stop - 1}")
    return value


def _temperature(value):
    temperature = _finite(value, "temperature")
    for nominal in (TEMP_LOW_C, TEMP_HIGH_C):
        if abs(temperature - nominal) <= TEMP_TOLERANCE_C:
            return nominal
    raise TrimError(
        f"temperature {temperature:g} C is not within {TEMP_TOLERANCE_C:g} C "
        f"of {TEMP_LOW_C:g} or {TEMP_HIGH_C:g} C"
    )


# TC STEP
def tc_differences(low_mv, high_mv):
    """Return {ctrl: high minus low} from readings {ctrl: mV} at 25 and 65 C."""
    differences = {}
    for ctrl in CTRL_CODES:
        if ctrl not in low_mv:
            raise TrimError(f"no reading at {TEMP_LOW_C:g} C for ctrl {ctrl} (sel {TC_SEL})")
        if ctrl not in high_mv:
            raise TrimError(f"no reading at {TEMP_HIGH_C:g} C for ctrl {ctrl} (sel {TC_SEL})")
        low = _finite(low_mv[ctrl], f"reading at {TEMP_LOW_C:g} C for ctrl {ctrl}")
        high = _finite(high_mv[ctrl], f"reading at {TEMP_HIGH_C:g} C for ctrl {ctrl}")
        differences[ctrl] = high - low
    return differences


def choose_ctrl(differences):
    """Return the CTRL code with the smallest |difference|, ties to 16, then lower."""
    extra = [code for code in differences if code not in CTRL_CODES]
    if extra:
        raise TrimError(f"ctrl code {extra[0]!r} is outside 0..{CTRL_CODES.stop - 1}")

    sizes = {}
    for ctrl in CTRL_CODES:
        if ctrl not in differences:
            raise TrimError(f"no difference for ctrl {ctrl}")
        sizes[ctrl] = abs(_finite(differences[ctrl], f"difference for ctrl {ctrl}"))

    smallest = min(sizes.values())
    tied = [ctrl for ctrl in CTRL_CODES if sizes[ctrl] <= smallest + TIE_MV]
    return min(tied, key=lambda ctrl: (abs(ctrl - CTRL_CENTRE), ctrl))


# LEVEL STEP
def choose_sel(read, target_mv=TARGET_MV):
    """Return (sel, mV) nearest target_mv, ties to the lower code. read(sel) must rise with sel."""
    target = _finite(target_mv, "target")
    readings = {}

    def reading(sel):
        if sel not in readings:
            try:
                value = read(sel)
            except LookupError:
                raise TrimError(f"no reading for sel {sel}") from None
            if value is None:
                raise TrimError(f"no reading for sel {sel}")
            readings[sel] = _finite(value, f"reading for sel {sel}")
        return readings[sel]

    # Bisection to the first code at or above target
    low, high = SEL_CODES.start, SEL_CODES.stop
    while low < high:
        middle = (low + high) // 2
        if reading(middle) >= target:
            high = middle
        else:
            low = middle + 1

    # Codes on both sides
    candidates = [sel for sel in (low - 1, low) if sel in SEL_CODES]
    for sel in candidates:
        reading(sel)

    # Monotonic where read
    looked = sorted(readings)
    for below, above in zip(looked, looked[1:]):
        if readings[above] < readings[below]:
            raise TrimError(
                f"readings fall with sel: {readings[below]:g} mV at sel {below}, "
                f"{readings[above]:g} mV at sel {above}"
            )

    distances = {sel: abs(readings[sel] - target) for sel in candidates}
    nearest = min(distances.values())
    sel = min(sel for sel in candidates if distances[sel] <= nearest + TIE_MV)
    return sel, readings[sel]


# TABLE
@dataclass(frozen=True)
class TrimResult:
    ctrl: int
    sel: int
    reading_mv: float
    residual_mv: float
    tc_mv: float                                   # 65 C minus 25 C at the chosen ctrl, sel 32


def trim_from_table(rows, target_mv=TARGET_MV):
    """Apply both trim steps to rows of (temperature_C, ctrl, sel, mV)."""
    target = _finite(target_mv, "target")

    table = {}
    for row in rows:
        if len(row) != 4:
            raise TrimError(f"row {tuple(row)!r} does not hold temperature, ctrl, sel and mV")
        temperature = _temperature(row[0])
        ctrl = _code(row[1], CTRL_CODES, "ctrl")
        sel = _code(row[2], SEL_CODES, "sel")
        mv = _finite(row[3], f"reading at {temperature:g} C, ctrl {ctrl}, sel {sel}")
        key = (temperature, ctrl, sel)
        if key in table and table[key] != mv:
            raise TrimError(
                f"reading at {temperature:g} C, ctrl {ctrl}, sel {sel} is given twice "
                f"({table[key]:g} and {mv:g} mV)"
            )
        table[key] = mv

    low_mv = {ctrl: table[(TEMP_LOW_C, ctrl, TC_SEL)]
              for ctrl in CTRL_CODES if (TEMP_LOW_C, ctrl, TC_SEL) in table}
    high_mv = {ctrl: table[(TEMP_HIGH_C, ctrl, TC_SEL)]
               for ctrl in CTRL_CODES if (TEMP_HIGH_C, ctrl, TC_SEL) in table}
    differences = tc_differences(low_mv, high_mv)
    ctrl = choose_ctrl(differences)

    def read(sel):
        key = (TEMP_LOW_C, ctrl, sel)
        if key not in table:
            raise TrimError(
                f"no reading at {TEMP_LOW_C:g} C for ctrl {ctrl}, sel {sel}, "
                f"which the sel search needs"
            )
        return table[key]

    sel, reading_mv = choose_sel(read, target)
    return TrimResult(ctrl, sel, reading_mv, reading_mv - target, differences[ctrl])
