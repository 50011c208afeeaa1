import math
import numbers
import operator
from dataclasses import dataclass

# CODES AND CONDITIONS
RANGES = range(2)
CTRL_CODES = range(32)
SEL_CODES = range(64)
RANGE_SEL_CODES = {0: SEL_CODES, 1: range(24, 64)}     # range 1 is specified only from SEL 24
CTRL_CENTRE = 16
TC_RANGE = 0
TC_SEL = 32
TEMP_LOW_C = 25.0
TEMP_HIGH_C = 65.0
TEMP_TOLERANCE_C = 0.5
RANGE_TARGETS_MV = {0: 250.0, 1: 125.0}
TARGET_MV = RANGE_TARGETS_MV[0]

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
            raise TrimError(f"no reading at {TEMP_LOW_C:g} C for ctrl {ctrl} (range {TC_RANGE}, sel {TC_SEL})")
        if ctrl not in high_mv:
            raise TrimError(f"no reading at {TEMP_HIGH_C:g} C for ctrl {ctrl} (range {TC_RANGE}, sel {TC_SEL})")
        low = _finite(low_mv[ctrl], f"reading at {TEMP_LOW_C:g} C for ctrl {ctrl}")
        high = _finite(high_mv[ctrl], f"reading at {TEMP_HIGH_C:g} C for ctrl {ctrl}")
        differences[ctrl] = high - low
    return differences


def _nearest_zero(differences):
    """The code of {ctrl: difference} with the smallest |difference|, ties to 16, then lower."""
    sizes = {ctrl: abs(difference) for ctrl, difference in differences.items()}
    smallest = min(sizes.values())
    tied = [ctrl for ctrl in sorted(sizes) if sizes[ctrl] <= smallest + TIE_MV]
    return min(tied, key=lambda ctrl: (abs(ctrl - CTRL_CENTRE), ctrl))


def choose_ctrl(differences):
    """Return the CTRL code with the smallest |difference|, ties to 16, then lower."""
    extra = [code for code in differences if code not in CTRL_CODES]
    if extra:
        raise TrimError(f"ctrl code {extra[0]!r} is outside 0..{CTRL_CODES.stop - 1}")

    checked = {}
    for ctrl in CTRL_CODES:
        if ctrl not in differences:
            raise TrimError(f"no difference for ctrl {ctrl}")
        checked[ctrl] = _finite(differences[ctrl], f"difference for ctrl {ctrl}")
    return _nearest_zero(checked)


@dataclass(frozen=True)
class TcSearch:
    ctrl: int
    differences: dict                              # 65 C minus 25 C at every code read
    readings: int                                  # readings taken, both temperatures
    bisected: bool                                 # False where every code had to be read


def search_ctrl(read):
    """Return choose_ctrl's code, read lazily through read(temperature_C, ctrl) in mV at range 0,
    sel 32. The difference rises with ctrl, so the first code whose difference is not negative
    is found by bisection, and the crossing and one code beyond it on each side are read."""
    readings = {}
    differences = {}

    def reading(temperature, ctrl):
        key = (temperature, ctrl)
        if key not in readings:
            try:
                value = read(temperature, ctrl)
            except LookupError:
                value = None
            if value is None:
                raise TrimError(f"no reading at {temperature:g} C for ctrl {ctrl} (range {TC_RANGE}, sel {TC_SEL})")
            readings[key] = _finite(value, f"reading at {temperature:g} C for ctrl {ctrl}")
        return readings[key]

    def difference(ctrl):
        if ctrl not in differences:
            low = reading(TEMP_LOW_C, ctrl)
            differences[ctrl] = reading(TEMP_HIGH_C, ctrl) - low
        return differences[ctrl]

    # Bisection to the first code at or above zero
    low, high = CTRL_CODES.start, CTRL_CODES.stop
    while low < high:
        middle = (low + high) // 2
        if difference(middle) >= 0:
            high = middle
        else:
            low = middle + 1

    # Crossing and the codes beyond it
    for ctrl in range(low - 2, low + 2):
        if ctrl in CTRL_CODES:
            difference(ctrl)

    # The tie rule may reach codes that were not read unless every step read rises by more
    # than TIE_MV, so anything else falls back to every code.
    looked = sorted(differences)
    if all(differences[above] - differences[below] > TIE_MV for below, above in zip(looked, looked[1:])):
        return TcSearch(_nearest_zero(differences), dict(differences), len(readings), True)
    for ctrl in CTRL_CODES:
        difference(ctrl)
    return TcSearch(choose_ctrl(differences), dict(differences), len(readings), False)


# LEVEL STEP
def range0_start(sel32_mv, target_mv=TARGET_MV):
    """Range 0's first code from the TC step's reading at sel 32: sel s reads (65 + s)/128 of
    the core, so the code nearest the target lies near target (65 + 32)/reading - 65."""
    reading = _finite(sel32_mv, "reading at sel 32")
    if reading <= 0:
        raise TrimError(f"reading at sel 32 is {reading:g} mV, not above zero")
    code = round(_finite(target_mv, "target") * (65 + TC_SEL) / reading - 65)
    return min(max(code, SEL_CODES.start), SEL_CODES.stop - 1)


def range1_start(sel0):
    """Range 1's first code: the string ratio puts half of range 0's tap at (63 + s0)/2."""
    sel0 = _code(sel0, SEL_CODES, "sel")
    return (SEL_CODES.stop - 1 + sel0) // 2


def choose_sel(read, target_mv=TARGET_MV, start=None, codes=SEL_CODES):
    """Return (sel, mV) nearest target_mv among codes, ties to the lower code. read(sel) must
    rise with sel.

    Without a start the first code at or above the target is found by bisection. With one, the
    search walks from it one code at a time, which reads fewer codes when the start is close.
    No code outside codes is read.
    """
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

    if codes.step != 1 or codes.start < SEL_CODES.start or codes.stop > SEL_CODES.stop or not codes:
        raise TrimError(f"sel codes {codes} are not a run of codes inside {SEL_CODES}")
    first, stop = codes.start, codes.stop
    if start is None:
        # Bisection to the first code at or above target
        low, high = first, stop
        while low < high:
            middle = (low + high) // 2
            if reading(middle) >= target:
                high = middle
            else:
                low = middle + 1
    else:
        # Walk to the first code at or above target
        low = _code(start, codes, "start sel")
        if reading(low) >= target:
            while low > first and reading(low - 1) >= target:
                low -= 1
        else:
            while low < stop and reading(low) < target:
                low += 1

    # Codes on both sides
    candidates = [sel for sel in (low - 1, low) if sel in codes]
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
    range_code: int
    ctrl: int
    sel: int
    reading_mv: float
    residual_mv: float
    tc_mv: float                                   # 65 C minus 25 C at the chosen ctrl, range 0, sel 32


def range_for_target(target_mv):
    """The range whose nominal level is target_mv. Any other target needs its range named."""
    target = _finite(target_mv, "target")
    for range_code, nominal in RANGE_TARGETS_MV.items():
        if abs(target - nominal) <= TIE_MV:
            return range_code
    levels = " or ".join(f"{nominal:g} mV (range {code})" for code, nominal in RANGE_TARGETS_MV.items())
    raise TrimError(f"target {target:g} mV is neither {levels}: name the range")


def trim_from_table(rows, target_mv=TARGET_MV, range_code=None):
    """Apply both trim steps to rows of (temperature_C, range, ctrl, sel, mV). The TC step reads
    range 0 at sel 32, and the level step reads range_code, by default the target's range."""
    target = _finite(target_mv, "target")
    level_range = range_for_target(target) if range_code is None else _code(range_code, RANGES, "range")

    table = {}
    for row in rows:
        if len(row) != 5:
            raise TrimError(f"row {tuple(row)!r} does not hold temperature, range, ctrl, sel and mV")
        temperature = _temperature(row[0])
        range_of_row = _code(row[1], RANGES, "range")
        ctrl = _code(row[2], CTRL_CODES, "ctrl")
        sel = _code(row[3], SEL_CODES, "sel")
        place = f"{temperature:g} C, range {range_of_row}, ctrl {ctrl}, sel {sel}"
        mv = _finite(row[4], f"reading at {place}")
        key = (temperature, range_of_row, ctrl, sel)
        if key in table and table[key] != mv:
            raise TrimError(f"reading at {place} is given twice ({table[key]:g} and {mv:g} mV)")
        table[key] = mv

    # The tester reads every code at 25 C and only the codes that the search visits at 65 C.
    for ctrl in CTRL_CODES:
        if (TEMP_LOW_C, TC_RANGE, ctrl, TC_SEL) not in table:
            raise TrimError(f"no reading at {TEMP_LOW_C:g} C for ctrl {ctrl} (range {TC_RANGE}, sel {TC_SEL})")

    def tc_read(temperature, ctrl):
        key = (temperature, TC_RANGE, ctrl, TC_SEL)
        if key not in table:
            raise TrimError(
                f"no reading at {temperature:g} C for ctrl {ctrl} (range {TC_RANGE}, sel {TC_SEL}), "
                f"which the ctrl search needs"
            )
        return table[key]

    search = search_ctrl(tc_read)
    ctrl = search.ctrl

    def read(sel):
        key = (TEMP_LOW_C, level_range, ctrl, sel)
        if key not in table:
            raise TrimError(
                f"no reading at {TEMP_LOW_C:g} C in range {level_range} for ctrl {ctrl}, sel {sel}, "
                f"which the sel search needs"
            )
        return table[key]

    sel, reading_mv = choose_sel(read, target, codes=RANGE_SEL_CODES[level_range])
    return TrimResult(level_range, ctrl, sel, reading_mv, reading_mv - target, search.differences[ctrl])
