import math

import pytest

from terpico.trim import (
    CTRL_CODES,
    RANGE_SEL_CODES,
    RANGES,
    SEL_CODES,
    TC_SEL,
    TEMP_HIGH_C,
    TEMP_LOW_C,
    TrimError,
    choose_ctrl,
    choose_sel,
    range0_start,
    range1_start,
    range_for_target,
    search_ctrl,
    tc_differences,
    trim_from_table,
)


# MODEL
# The TC zero sits at ctrl 13.3 and vcore rises 1.5 mV a code, so at 250 mV the
# answer is ctrl 13, sel 19 (379.5 mV * 84/128 = 249.046875 mV). At sel 32 the
# tc figure is -1.2 mV * 97/128. Range 1 divides by (1 + sel)/128, so at 125 mV
# it is sel 41 (379.5 mV * 42/128 = 124.5234375 mV).
def vcore(temperature, ctrl):
    return 360.0 + 1.5 * ctrl + 0.1 * (ctrl - 13.3) * (temperature - 25.0)


def vbuf(temperature, ctrl, sel, range_code=0):
    return vcore(temperature, ctrl) * ((65 if range_code == 0 else 1) + sel) / 128


def model_rows(temperatures=(TEMP_LOW_C, TEMP_HIGH_C)):
    return [
        (temperature, range_code, ctrl, sel, vbuf(temperature, ctrl, sel, range_code))
        for temperature in temperatures
        for range_code in RANGES
        for ctrl in CTRL_CODES
        for sel in SEL_CODES
    ]


def nearest_sel(readings, target):
    """Exhaustive reference for choose_sel."""
    return min(SEL_CODES, key=lambda sel: (abs(readings[sel] - target), sel))


def filled(differences, rest=50.0):
    """All 32 codes, the given ones as stated and every other at rest mV."""
    table = {ctrl: rest + ctrl for ctrl in CTRL_CODES}
    table.update(differences)
    return table


def reversed_dict(mapping):
    return dict(reversed(list(mapping.items())))


# KNOWN ANSWERS
def test_model_answer():
    result = trim_from_table(model_rows())
    assert result.ctrl == 13
    assert result.sel == 19
    assert result.reading_mv == pytest.approx(249.046875, abs=1e-9)
    assert result.residual_mv == pytest.approx(-0.953125, abs=1e-9)
    assert result.tc_mv == pytest.approx(-1.2 * 97 / 128, abs=1e-9)


def test_model_answer_matches_exhaustive_search():
    differences = {ctrl: vbuf(65.0, ctrl, TC_SEL) - vbuf(25.0, ctrl, TC_SEL) for ctrl in CTRL_CODES}
    ctrl = min(CTRL_CODES, key=lambda code: abs(differences[code]))
    readings = {sel: vbuf(25.0, ctrl, sel) for sel in SEL_CODES}
    result = trim_from_table(model_rows())
    assert (result.ctrl, result.sel) == (ctrl, nearest_sel(readings, 250.0))


def test_level_step_is_taken_at_25c():
    # The same codes read at 65 C give sel 20, so a swapped temperature shows
    readings_hot = {sel: vbuf(65.0, 13, sel) for sel in SEL_CODES}
    assert nearest_sel(readings_hot, 250.0) == 20
    assert trim_from_table(model_rows()).sel == 19


def test_swapped_temperature_labels():
    swapped = [(90.0 - row[0],) + row[1:] for row in model_rows()]
    result = trim_from_table(swapped)
    assert result.ctrl == 13
    assert result.sel == 20
    assert result.tc_mv == pytest.approx(1.2 * 97 / 128, abs=1e-9)


def test_target_is_used():
    result = trim_from_table(model_rows(), target_mv=200.0, range_code=0)
    assert (result.range_code, result.ctrl, result.sel) == (0, 13, 2)
    assert result.residual_mv == pytest.approx(379.5 * 67 / 128 - 200.0, abs=1e-9)

    result = trim_from_table(model_rows(), target_mv=125.0, range_code=0)
    assert result.sel == 0
    assert result.residual_mv == pytest.approx(379.5 * 65 / 128 - 125.0, abs=1e-9)


# RANGE 1
def test_range1_answer():
    result = trim_from_table(model_rows(), target_mv=125.0)
    assert (result.range_code, result.ctrl, result.sel) == (1, 13, 41)
    assert result.reading_mv == pytest.approx(124.5234375, abs=1e-9)
    assert result.residual_mv == pytest.approx(-0.4765625, abs=1e-9)
    assert result.tc_mv == pytest.approx(-1.2 * 97 / 128, abs=1e-9)


def test_range1_uses_range1_readings():
    # Range 0's readings at the same codes would give sel 0, range 1's alone give sel 41
    only_range1 = [row for row in model_rows() if row[1] == 1 or row[3] == TC_SEL]
    assert trim_from_table(only_range1, target_mv=125.0).sel == 41
    assert trim_from_table(model_rows(), target_mv=125.0, range_code=0).sel == 0


def test_tc_step_reads_range0_only():
    # Range 1 at sel 32 drifts the other way: a TC step on it would move ctrl
    rows = [row if row[1] == 0 else row[:4] + (row[4] - 5.0 * row[2] * (row[0] - 25.0),)
            for row in model_rows()]
    assert trim_from_table(rows, target_mv=125.0).ctrl == 13


def test_range1_start_is_half_of_range0():
    assert range1_start(19) == 41
    assert range1_start(0) == 31
    assert range1_start(63) == 63
    assert range1_start(20) == 41
    with pytest.raises(TrimError):
        range1_start(64)


def test_range1_start_lands_near_the_target():
    for vcore_mv in (310.0, 380.0, 460.0):
        readings0 = {sel: vcore_mv * (65 + sel) / 128 for sel in SEL_CODES}
        readings1 = {sel: vcore_mv * (1 + sel) / 128 for sel in SEL_CODES}
        sel0 = nearest_sel(readings0, 250.0)
        assert abs(range1_start(sel0) - nearest_sel(readings1, 125.0)) <= 1


@pytest.mark.parametrize("target", [190.0, 200.0, 251.0, 0.0])
def test_other_target_needs_its_range(target):
    with pytest.raises(TrimError, match="name the range"):
        trim_from_table(model_rows(), target_mv=target)


def test_range_for_target():
    assert range_for_target(250.0) == 0
    assert range_for_target(125.0) == 1
    with pytest.raises(TrimError):
        range_for_target(math.nan)


@pytest.mark.parametrize("range_code", [2, -1, 0.5, "1", True])
def test_bad_range_argument(range_code):
    with pytest.raises(TrimError):
        trim_from_table(model_rows(), target_mv=125.0, range_code=range_code)


def test_sign_of_difference_does_not_change_ctrl():
    differences = {ctrl: 4.0 * (ctrl - 13.3) for ctrl in CTRL_CODES}
    negated = {ctrl: -value for ctrl, value in differences.items()}
    assert choose_ctrl(differences) == 13
    assert choose_ctrl(negated) == 13


def test_tc_differences_are_hot_minus_cold():
    low = {ctrl: 100.0 for ctrl in CTRL_CODES}
    high = {ctrl: 100.0 + ctrl for ctrl in CTRL_CODES}
    assert tc_differences(low, high)[5] == 5.0
    assert tc_differences(high, low)[5] == -5.0


def test_scaled_differences_keep_ctrl():
    differences = {ctrl: 4.0 * (ctrl - 20.6) for ctrl in CTRL_CODES}
    assert choose_ctrl(differences) == 21
    assert choose_ctrl({ctrl: 2 * value for ctrl, value in differences.items()}) == 21
    assert choose_ctrl({ctrl: value / 2 for ctrl, value in differences.items()}) == 21


def test_table_order_does_not_matter():
    assert trim_from_table(list(reversed(model_rows()))) == trim_from_table(model_rows())


# CTRL TIES
CTRL_TIES = [
    (12, 20, 12),                                  # equal distance, lower wins
    (15, 17, 15),
    (14, 19, 14),                                  # nearer 16 wins
    (13, 18, 18),                                  # nearer 16 beats lower
    (0, 31, 31),
    (16, 0, 16),
    (1, 30, 30),
]


@pytest.mark.parametrize("first, second, expected", CTRL_TIES)
@pytest.mark.parametrize("signs", [(1, 1), (1, -1), (-1, 1), (-1, -1)])
@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_ctrl_tie(first, second, expected, signs, order):
    differences = filled({first: signs[0] * 0.7, second: signs[1] * 0.7})
    if order == "reverse":
        differences = reversed_dict(differences)
    assert choose_ctrl(differences) == expected


def test_ctrl_tie_from_decimal_readings():
    first = 200.7 - 200.4
    second = 100.3 - 100.0
    assert first != second                         # not equal in binary
    assert choose_ctrl(filled({10: first, 18: second})) == 18
    assert choose_ctrl(filled({10: second, 18: first})) == 18


def test_ctrl_near_tie_is_not_a_tie():
    assert choose_ctrl(filled({10: 0.700000, 18: 0.700001})) == 10
    assert choose_ctrl(filled({10: 0.700001, 18: 0.700000})) == 18


def test_ctrl_all_equal_gives_16():
    assert choose_ctrl({ctrl: 3.0 for ctrl in CTRL_CODES}) == 16
    assert choose_ctrl({ctrl: 0.0 for ctrl in CTRL_CODES}) == 16
    assert choose_ctrl({ctrl: (-1) ** ctrl * 3.0 for ctrl in CTRL_CODES}) == 16


# CTRL BEST AND WORST
@pytest.mark.parametrize("best", [0, 1, 15, 16, 17, 30, 31])
@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_ctrl_best_anywhere(best, order):
    differences = {ctrl: 0.5 * (ctrl - best) + 0.01 for ctrl in CTRL_CODES}
    if order == "reverse":
        differences = reversed_dict(differences)
    assert choose_ctrl(differences) == best


@pytest.mark.parametrize("worst", [0, 16, 31])
def test_ctrl_worst_is_never_chosen(worst):
    differences = {ctrl: 1.0 for ctrl in CTRL_CODES}
    differences[worst] = -1e6
    assert choose_ctrl(differences) == (15 if worst == 16 else 16)
    differences = {ctrl: 1e6 * (1 if ctrl == worst else 1e-9) for ctrl in CTRL_CODES}
    assert choose_ctrl(differences) != worst


def test_ctrl_edge_beats_centre_by_a_hair():
    differences = {ctrl: 1.0 for ctrl in CTRL_CODES}
    differences[0] = 1.0 - 1e-6
    assert choose_ctrl(differences) == 0
    differences[31] = -(1.0 - 2e-6)
    assert choose_ctrl(differences) == 31


# CTRL ERRORS
@pytest.mark.parametrize("change", [
    {"drop": 7},
    {"drop": 0},
    {"drop": 31},
    {"set": (4, math.nan)},
    {"set": (4, math.inf)},
    {"set": (4, -math.inf)},
    {"set": (4, None)},
    {"set": (4, "1.0")},
    {"set": (32, 0.0)},
    {"set": (-1, 0.0)},
])
def test_ctrl_rejects_bad_mapping(change):
    differences = {ctrl: float(ctrl) for ctrl in CTRL_CODES}
    if "drop" in change:
        del differences[change["drop"]]
    else:
        code, value = change["set"]
        differences[code] = value
    with pytest.raises(TrimError):
        choose_ctrl(differences)


def test_ctrl_rejects_empty():
    with pytest.raises(TrimError, match="ctrl 0"):
        choose_ctrl({})


# CTRL SEARCH
class TcTable:
    """read(temperature, ctrl) of a table with the given differences, recording every call. The
    25 C readings are exact in binary, so hot minus cold gives each difference back exactly."""

    def __init__(self, differences):
        self.cold = {ctrl: 256.0 + 0.5 * ctrl for ctrl in CTRL_CODES}
        self.hot = {ctrl: self.cold[ctrl] + differences[ctrl] for ctrl in CTRL_CODES}
        self.calls = []

    def __call__(self, temperature, ctrl):
        self.calls.append((temperature, ctrl))
        return {TEMP_LOW_C: self.cold, TEMP_HIGH_C: self.hot}[temperature][ctrl]

    def full_rule(self):
        return choose_ctrl(tc_differences(self.cold, self.hot))

    def codes_read(self):
        return sorted({ctrl for _, ctrl in self.calls})


def rising(slope, zero):
    return {ctrl: slope * (ctrl - zero) for ctrl in CTRL_CODES}


def test_search_known_answer():
    table = TcTable(rising(0.8, 20.3))
    search = search_ctrl(table)
    assert search.ctrl == 20
    assert search.bisected
    assert table.codes_read() == [16, 19, 20, 21, 22, 24]    # 16, 24, 20, 22, 21, then 19
    assert search.readings == len(table.calls) == 12
    assert len(set(table.calls)) == len(table.calls)
    assert set(search.differences) == {16, 19, 20, 21, 22, 24}
    assert search.differences[20] == pytest.approx(-0.24, abs=1e-12)


def test_search_reads_both_temperatures_of_each_code():
    table = TcTable(rising(0.1, 13.3))
    search_ctrl(table)
    assert table.calls[:4] == [(TEMP_LOW_C, 16), (TEMP_HIGH_C, 16), (TEMP_LOW_C, 8), (TEMP_HIGH_C, 8)]
    assert sorted(table.calls) == sorted((temperature, ctrl) for ctrl in (8, 12, 13, 14, 15, 16)
                                         for temperature in (TEMP_LOW_C, TEMP_HIGH_C))


@pytest.mark.parametrize("slope", [0.05, 0.8, 7.0])
@pytest.mark.parametrize("zero", [index / 4 for index in range(-6, 32 * 4 + 6)])
def test_search_matches_full_rule(slope, zero):
    table = TcTable(rising(slope, zero))
    search = search_ctrl(table)
    assert search.ctrl == table.full_rule()
    assert search.bisected
    assert search.readings <= 14
    assert len(set(table.calls)) == len(table.calls)


@pytest.mark.parametrize("zero", [-3.0, 1.7, 9.2, 15.5, 16.5, 24.9, 30.4, 34.0])
def test_search_matches_full_rule_on_curved_tables(zero):
    # The difference grows faster than linearly on one side, as a current does with ctrl
    for differences in ({ctrl: math.exp(0.2 * ctrl) - math.exp(0.2 * zero) for ctrl in CTRL_CODES},
                        {ctrl: 1.0 - math.exp(-0.2 * (ctrl - zero)) for ctrl in CTRL_CODES}):
        table = TcTable(differences)
        search = search_ctrl(table)
        assert search.ctrl == table.full_rule()
        assert search.bisected


def test_search_reads_far_fewer_than_every_code():
    counts = []
    for index in range(-6, 32 * 4 + 6):
        table = TcTable(rising(0.8, index / 4))
        search_ctrl(table)
        counts.append(len(table.calls))
    assert max(counts) == 14
    assert sum(counts) / len(counts) < 12.1                 # 64 for the full sweep


@pytest.mark.parametrize("zero", list(CTRL_CODES))
def test_search_exact_zero(zero):
    table = TcTable(rising(1.5, zero))
    search = search_ctrl(table)
    assert search.ctrl == zero
    assert search.differences[zero] == 0.0
    assert {zero - 1, zero, zero + 1} & set(CTRL_CODES) <= set(table.codes_read())


@pytest.mark.parametrize("zero, expected, codes", [
    (-0.4, 0, [0, 1]),                                     # every difference positive
    (-40.0, 0, [0, 1]),
    (31.4, 31, [30, 31]),                                  # every difference negative
    (80.0, 31, [30, 31]),
    (0.4, 0, [0, 1, 2]),
    (0.6, 1, [0, 1, 2]),
    (30.4, 30, [29, 30, 31]),
    (30.6, 31, [29, 30, 31]),
])
def test_search_at_the_ends(zero, expected, codes):
    table = TcTable(rising(1.0, zero))
    assert search_ctrl(table).ctrl == expected == table.full_rule()
    assert set(codes) <= set(table.codes_read())


@pytest.mark.parametrize("lower, expected", [
    (12, 13),                                              # nearer 16 beats lower
    (19, 19),
    (15, 16),
    (16, 16),
    (0, 1),
    (30, 30),
])
def test_search_tie_at_the_crossing(lower, expected):
    # -0.75 mV at lower and +0.75 mV at lower + 1
    table = TcTable(rising(1.5, lower + 0.5))
    search = search_ctrl(table)
    assert search.ctrl == expected == table.full_rule()
    assert search.bisected


@pytest.mark.parametrize("lower", [12, 19])
def test_search_near_tie_is_not_a_tie(lower):
    differences = rising(1.5, lower + 0.5)
    differences[lower] = -0.749999
    assert search_ctrl(TcTable(differences)).ctrl == lower
    differences[lower] = -0.750001
    assert search_ctrl(TcTable(differences)).ctrl == lower + 1


def test_search_tie_from_decimal_readings():
    differences = rising(0.6, 12.5)                        # -0.3 at 12, +0.3 at 13
    table = TcTable(differences)
    table.cold[12], table.hot[12] = 200.7, 200.4
    table.cold[13], table.hot[13] = 100.0, 100.3
    assert abs(table.hot[12] - table.cold[12]) < abs(table.hot[13] - table.cold[13])    # 12 smaller in binary
    assert search_ctrl(table).ctrl == 13 == table.full_rule()


@pytest.mark.parametrize("differences, expected", [
    # 11 holds the smallest difference, and 12 lies within TIE_MV of it and nearer 16
    ({**rising(1.0, 10.7), 12: 0.3 + 5e-10}, 12),
    # 21 holds the smallest difference, and 20 lies within TIE_MV of it and nearer 16
    ({**rising(1.0, 21.3), 20: -0.3 - 5e-10}, 20),
])
def test_search_tie_beyond_the_crossing_reads_every_code(differences, expected):
    table = TcTable(differences)
    search = search_ctrl(table)
    assert search.ctrl == expected == table.full_rule()
    assert not search.bisected
    assert search.readings == len(table.calls) == 64
    assert len(set(table.calls)) == 64


@pytest.mark.parametrize("differences", [
    # A high reading at 12 puts the crossing between 11 and 12, beside the true smallest at 13
    {**rising(1.0, 13.3), 12: 0.5},
    # A low reading at 14 puts the crossing between 14 and 15, beside the true smallest at 13
    {**rising(1.0, 12.7), 14: -0.5},
])
def test_search_falls_back_where_the_differences_fall(differences):
    table = TcTable(differences)
    search = search_ctrl(table)
    assert search.ctrl == 13 == table.full_rule()
    assert not search.bisected
    assert table.codes_read() == list(CTRL_CODES)
    assert len(set(table.calls)) == len(table.calls) == 64


def test_search_falls_back_on_swapped_temperatures():
    table = TcTable(rising(-0.8, 20.3))
    search = search_ctrl(table)
    assert search.ctrl == 20 == table.full_rule()
    assert not search.bisected


def test_search_falls_back_on_equal_differences():
    table = TcTable({ctrl: 3.0 for ctrl in CTRL_CODES})
    search = search_ctrl(table)
    assert search.ctrl == 16 == table.full_rule()
    assert not search.bisected


@pytest.mark.parametrize("temperature", [TEMP_LOW_C, TEMP_HIGH_C])
@pytest.mark.parametrize("bad", ["missing", None, math.nan, math.inf, "300.0"])
def test_search_bad_reading(temperature, bad):
    table = TcTable(rising(0.8, 20.3))
    if bad == "missing":
        del {TEMP_LOW_C: table.cold, TEMP_HIGH_C: table.hot}[temperature][21]
    else:
        {TEMP_LOW_C: table.cold, TEMP_HIGH_C: table.hot}[temperature][21] = bad
    with pytest.raises(TrimError, match=f"{temperature:g} C for ctrl 21"):
        search_ctrl(table)


def test_search_ignores_codes_it_does_not_need():
    table = TcTable(rising(0.8, 20.3))
    for ctrl in (0, 15, 17, 23, 31):
        del table.hot[ctrl]
    assert search_ctrl(table).ctrl == 20


# SEL SEARCH
class Recorder:
    def __init__(self, readings):
        self.readings = readings
        self.calls = []

    def __call__(self, sel):
        self.calls.append(sel)
        return self.readings[sel]


def linear(step_mv, offset_mv):
    return {sel: offset_mv + step_mv * sel for sel in SEL_CODES}


@pytest.mark.parametrize("vcore_mv", [258.0, 300.0, 370.0, 412.3, 480.0, 492.0])
@pytest.mark.parametrize("target", [190.0, 250.0, 251.3, 300.0])
def test_sel_matches_exhaustive_search(vcore_mv, target):
    readings = {sel: vcore_mv * (65 + sel) / 128 for sel in SEL_CODES}
    read = Recorder(readings)
    sel, reading = choose_sel(read, target)
    assert sel == nearest_sel(readings, target)
    assert reading == readings[sel]
    assert len(read.calls) == len(set(read.calls))
    assert len(read.calls) <= 9


@pytest.mark.parametrize("crossing", range(1, 64))
def test_sel_tie_goes_lower_at_every_code(crossing):
    # 3 mV steps and the target halfway between crossing - 1 and crossing
    readings = linear(3.0, 250.0 + 1.5 - 3.0 * crossing)
    sel, reading = choose_sel(Recorder(readings))
    assert sel == crossing - 1
    assert reading == 248.5


@pytest.mark.parametrize("exact", [0, 1, 21, 32, 62, 63])
def test_sel_exact_hit(exact):
    readings = linear(2.9, 250.0 - 2.9 * exact)
    readings[exact] = 250.0
    assert choose_sel(Recorder(readings)) == (exact, 250.0)


def test_sel_tie_from_decimal_readings():
    readings = linear(0.8, 249.9 - 0.8 * 21)
    readings[21], readings[22] = 249.9, 250.7
    assert abs(readings[22] - 250.3) < abs(readings[21] - 250.3)    # not a tie in binary
    assert choose_sel(Recorder(readings), 250.3)[0] == 21


@pytest.mark.parametrize("near, far, expected", [
    (249.0, 251.000001, 21),
    (248.999999, 251.0, 22),
])
def test_sel_near_tie_is_not_a_tie(near, far, expected):
    readings = linear(2.0, 249.0 - 2.0 * 21)
    readings[21], readings[22] = near, far
    assert choose_sel(Recorder(readings))[0] == expected


# SEL BEST AND WORST
def test_sel_target_below_every_reading():
    readings = linear(2.9, 260.0)
    read = Recorder(readings)
    assert choose_sel(read) == (0, 260.0)
    assert 0 in read.calls


def test_sel_target_above_every_reading():
    readings = linear(2.9, 10.0)
    read = Recorder(readings)
    assert choose_sel(read) == (63, readings[63])


@pytest.mark.parametrize("low_side", [True, False])
@pytest.mark.parametrize("crossing", [1, 63])
def test_sel_crossing_at_the_ends(crossing, low_side):
    offset = 1.0 if low_side else 2.0              # distance below target at crossing - 1
    readings = linear(3.0, 250.0 - offset - 3.0 * (crossing - 1))
    expected = crossing - 1 if low_side else crossing
    assert choose_sel(Recorder(readings))[0] == expected


def test_sel_flat_readings_pick_lower():
    readings = {sel: 250.0 if sel in (30, 31, 32) else (200.0 if sel < 30 else 300.0) for sel in SEL_CODES}
    assert choose_sel(Recorder(readings))[0] == 30


# SEL WALK
@pytest.mark.parametrize("vcore_mv", [258.0, 300.0, 370.0, 412.3, 480.0])
@pytest.mark.parametrize("target", [125.0, 190.0, 250.0, 251.3])
@pytest.mark.parametrize("start", [0, 17, 31, 41, 63])
def test_sel_walk_matches_bisection(vcore_mv, target, start):
    for offset in (1, 65):
        readings = {sel: vcore_mv * (offset + sel) / 128 for sel in SEL_CODES}
        assert choose_sel(Recorder(readings), target, start) == choose_sel(Recorder(readings), target)


@pytest.mark.parametrize("distance", [-3, -1, 0, 1, 3])
def test_sel_walk_reads_few_codes(distance):
    readings = linear(3.0, 125.0 + 1.0 - 3.0 * 41)  # crossing between 40 and 41
    read = Recorder(readings)
    assert choose_sel(read, 125.0, 41 + distance)[0] == 41
    assert len(read.calls) == len(set(read.calls))
    assert len(read.calls) <= abs(distance) + 3


@pytest.mark.parametrize("start", [0, 20, 39, 40, 41, 63])
def test_sel_walk_tie_goes_lower(start):
    readings = linear(3.0, 125.0 + 1.5 - 3.0 * 41)  # 123.5 at 40, 126.5 at 41
    for order in (readings, reversed_dict(readings)):
        assert choose_sel(Recorder(order), 125.0, start) == (40, 123.5)


@pytest.mark.parametrize("start", [0, 31, 63])
def test_sel_walk_at_the_ends(start):
    assert choose_sel(Recorder(linear(2.9, 130.0)), 125.0, start) == (0, 130.0)
    high = linear(1.0, 10.0)
    assert choose_sel(Recorder(high), 125.0, start) == (63, high[63])


@pytest.mark.parametrize("shift_mv, expected, calls", [
    (-9.0, 44, [41, 42, 43, 44, 45]),                      # 124.418 and 127.383 mV at 44 and 45
    (9.0, 38, [41, 40, 39, 38]),                           # 124.629 and 127.594 mV at 38 and 39
])
def test_range1_walk_three_codes_from_start(shift_mv, expected, calls):
    # Range 0 trims to sel 19, so the walk starts at 41, and mismatch in the lower half of
    # the string moves every range 1 tap by shift_mv, three codes away from the start
    readings0 = {sel: vbuf(25.0, 13, sel) for sel in SEL_CODES}
    sel0, _ = choose_sel(Recorder(readings0), 250.0)
    start = range1_start(sel0)
    assert (sel0, start) == (19, 41)
    readings1 = {sel: vbuf(25.0, 13, sel, 1) + shift_mv for sel in SEL_CODES}
    assert nearest_sel(readings1, 125.0) == expected
    assert expected not in (start - 1, start, start + 1)
    read = Recorder(readings1)
    assert choose_sel(read, 125.0, start) == (expected, readings1[expected])
    assert read.calls == calls


@pytest.mark.parametrize("start", [-1, 64, 2.5, "3"])
def test_sel_walk_bad_start(start):
    with pytest.raises(TrimError):
        choose_sel(Recorder(linear(2.9, 100.0)), 125.0, start)


def test_sel_walk_missing_reading():
    readings = linear(3.0, 125.0 + 1.0 - 3.0 * 41)
    del readings[40]
    with pytest.raises(TrimError, match="sel 40"):
        choose_sel(Recorder(readings), 125.0, 43)


def test_sel_walk_falling_readings():
    readings = {sel: 200.0 - 2.0 * sel for sel in SEL_CODES}
    with pytest.raises(TrimError, match="fall"):
        choose_sel(Recorder(readings), 125.0, 20)


# SEL ERRORS
def test_sel_missing_reading():
    readings = linear(2.9, 200.0)
    del readings[32]
    with pytest.raises(TrimError, match="sel 32"):
        choose_sel(Recorder(readings))


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "250"])
def test_sel_bad_reading(bad):
    readings = linear(2.9, 200.0)
    readings[32] = bad
    with pytest.raises(TrimError):
        choose_sel(Recorder(readings))


def test_sel_falling_readings():
    readings = {sel: 400.0 - 2.9 * sel for sel in SEL_CODES}
    with pytest.raises(TrimError, match="fall"):
        choose_sel(Recorder(readings))


def test_sel_glitch_where_searched():
    readings = linear(3.0, 250.0 - 3.0 * 21 - 1.0)  # crossing between 21 and 22
    read = Recorder(dict(readings))
    choose_sel(read)
    assert {21, 22} <= set(read.calls)
    readings[21] = readings[22] + 0.5
    with pytest.raises(TrimError, match="fall"):
        choose_sel(Recorder(readings))


def test_sel_bad_target():
    with pytest.raises(TrimError):
        choose_sel(Recorder(linear(2.9, 200.0)), math.nan)


# TABLE
def needed_sels(ctrl=13, target=250.0, range_code=0):
    read = Recorder({sel: vbuf(25.0, ctrl, sel, range_code) for sel in SEL_CODES})
    choose_sel(read, target, codes=RANGE_SEL_CODES[range_code])
    return set(read.calls)


def sparse_rows(target=250.0, range_code=0):
    rows = [(temperature, 0, ctrl, TC_SEL, vbuf(temperature, ctrl, TC_SEL))
            for temperature in (TEMP_LOW_C, TEMP_HIGH_C) for ctrl in CTRL_CODES]
    rows += [(25.0, range_code, 13, sel, vbuf(25.0, 13, sel, range_code))
             for sel in sorted(needed_sels(13, target, range_code)) if (range_code, sel) != (0, TC_SEL)]
    return rows


@pytest.mark.parametrize("target, range_code, expected", [(250.0, 0, 19), (125.0, 1, 41)])
def test_sparse_table_is_enough(target, range_code, expected):
    result = trim_from_table(sparse_rows(target, range_code), target)
    assert (result.range_code, result.ctrl, result.sel) == (range_code, 13, expected)


@pytest.mark.parametrize("target, range_code", [(250.0, 0), (125.0, 1)])
def test_missing_sel_reading(target, range_code):
    for sel in sorted(needed_sels(13, target, range_code) - ({TC_SEL} if range_code == 0 else set())):
        rows = [row for row in sparse_rows(target, range_code)
                if not (row[1] == range_code and row[2] == 13 and row[3] == sel)]
        with pytest.raises(TrimError, match=f"range {range_code} for ctrl 13, sel {sel}, which the sel search needs"):
            trim_from_table(rows, target)


def without(rows, temperature, ctrl):
    return [row for row in rows if not (row[0] == temperature and row[1] == 0 and row[2] == ctrl and row[3] == TC_SEL)]


@pytest.mark.parametrize("ctrl", [0, 7, 13, 31])
def test_missing_cold_ctrl_reading(ctrl):
    for target in (250.0, 125.0):
        with pytest.raises(TrimError, match=f"no reading at 25 C for ctrl {ctrl} "):
            trim_from_table(without(model_rows(), TEMP_LOW_C, ctrl), target)


@pytest.mark.parametrize("ctrl", [8, 12, 13, 14, 15, 16])
def test_missing_hot_ctrl_reading_that_the_search_visits(ctrl):
    for target in (250.0, 125.0):
        with pytest.raises(TrimError, match=f"no reading at 65 C for ctrl {ctrl} .*which the ctrl search needs"):
            trim_from_table(without(model_rows(), TEMP_HIGH_C, ctrl), target)


@pytest.mark.parametrize("ctrl", [0, 7, 9, 11, 17, 31])
def test_missing_hot_ctrl_reading_that_the_search_skips(ctrl):
    assert trim_from_table(without(model_rows(), TEMP_HIGH_C, ctrl)) == trim_from_table(model_rows())


def test_tester_flow_table():
    # Every code at 25 C and only the visited codes at 65 C
    rows = [row for row in model_rows()
            if row[1] == 0 and row[3] == TC_SEL and (row[0] == TEMP_LOW_C or row[2] in (8, 12, 13, 14, 15, 16))
            or row[0] == TEMP_LOW_C and row[2] == 13]
    assert sum(row[0] == TEMP_HIGH_C for row in rows) == 6
    assert trim_from_table(rows) == trim_from_table(model_rows())
    assert trim_from_table(rows, 125.0) == trim_from_table(model_rows(), 125.0)


def test_tester_flow_table_that_falls_back():
    # A falling difference among the visited codes needs every code at 65 C
    rows = [row if not (row[0] == TEMP_HIGH_C and row[1] == 0 and row[2] == 14 and row[3] == TC_SEL)
            else row[:4] + (vbuf(TEMP_LOW_C, 14, TC_SEL) - 2.0,) for row in model_rows()]
    assert trim_from_table(rows).ctrl == 13
    with pytest.raises(TrimError, match="no reading at 65 C for ctrl 0 "):
        trim_from_table(without(rows, TEMP_HIGH_C, 0))


def test_temperature_tolerance():
    rows = [(row[0] + (0.4 if row[0] == 25.0 else -0.4),) + row[1:] for row in model_rows()]
    assert trim_from_table(rows).sel == 19
    assert trim_from_table(rows, 125.0).sel == 41


@pytest.mark.parametrize("temperature", [24.4, 25.6, 45.0, 64.4, 65.6, 0.0])
def test_temperature_out_of_tolerance(temperature):
    rows = model_rows() + [(temperature, 0, 0, 0, vbuf(25.0, 0, 0))]
    with pytest.raises(TrimError, match="not within 0.5 C"):
        trim_from_table(rows)


def test_temperature_not_a_number():
    with pytest.raises(TrimError, match="temperature"):
        trim_from_table(model_rows() + [(math.nan, 0, 0, 0, 200.0)])


@pytest.mark.parametrize("offset", [-0.5, 0.5])
def test_temperature_tolerance_edge(offset):
    rows = [(row[0] + offset,) + row[1:] for row in model_rows()]
    assert trim_from_table(rows).sel == 19


def test_duplicate_with_same_value_is_accepted():
    rows = model_rows()
    rows.append(rows[10])
    rows.append((25.2,) + rows[11][1:])
    assert trim_from_table(rows).sel == 19


@pytest.mark.parametrize("index", [10, -10])
def test_duplicate_with_another_value(index):
    rows = model_rows()
    temperature, range_code, ctrl, sel, mv = rows[index]
    rows.append((temperature + 0.1, range_code, ctrl, sel, mv + 0.001))
    with pytest.raises(TrimError, match=f"range {range_code}, ctrl {ctrl}, sel {sel} is given twice"):
        trim_from_table(rows)


def test_same_codes_in_two_ranges_are_not_duplicates():
    rows = [(25.0, 0, 3, 32, 250.1), (25.0, 1, 3, 32, 125.4)]
    with pytest.raises(TrimError, match="no reading at 25 C for ctrl 0"):
        trim_from_table(rows)


@pytest.mark.parametrize("row", [
    (25.0, 0, 32, 0, 200.0),
    (25.0, 0, -1, 0, 200.0),
    (25.0, 0, 0, 64, 200.0),
    (25.0, 0, 0, -1, 200.0),
    (25.0, 0, 1.5, 0, 200.0),
    (25.0, 0, "3", 0, 200.0),
    (25.0, 0, True, 0, 200.0),
    (25.0, 2, 0, 0, 200.0),
    (25.0, -1, 0, 0, 200.0),
    (25.0, 0.5, 0, 0, 200.0),
    (25.0, "1", 0, 0, 200.0),
    (25.0, None, 0, 0, 200.0),
    (25.0, 0, 0, 0, math.nan),
    (25.0, 0, 0, 0, None),
    (25.0, 0, 0, 200.0),
    (25.0, 0, 0, 0, 200.0, 1),
])
def test_bad_row(row):
    with pytest.raises(TrimError):
        trim_from_table(model_rows() + [row])


def test_whole_number_floats_are_codes():
    rows = [(row[0], float(row[1]), float(row[2]), float(row[3]), row[4]) for row in model_rows()]
    assert trim_from_table(rows) == trim_from_table(model_rows())
    assert trim_from_table(rows, 125.0) == trim_from_table(model_rows(), 125.0)


# RANGE 1 TRIM WINDOW
RANGE1_WINDOW = range(24, 64)


def range1_readings(vcore_mv):
    return {sel: vcore_mv * (1 + sel) / 128 for sel in SEL_CODES}


@pytest.mark.parametrize("vcore_mv", [250.0, 330.0, 458.0, 640.0])
def test_range1_window_reaches_125_mv(vcore_mv):
    readings = range1_readings(vcore_mv)
    recorder = Recorder(readings)
    sel, reading = choose_sel(recorder, 125.0, codes=RANGE1_WINDOW)
    assert sel in RANGE1_WINDOW
    assert abs(reading - 125.0) <= vcore_mv / 128 / 2 + 1e-9
    assert min(recorder.calls) >= 24


def test_range1_walk_stops_at_the_window():
    # 125 mV lies below SEL 24's tap: the walk from s1 ends at the window's lowest code.
    readings = range1_readings(700.0)
    recorder = Recorder(readings)
    sel, _ = choose_sel(recorder, 125.0, start=31, codes=RANGE1_WINDOW)
    assert sel == 24
    assert min(recorder.calls) == 24


def test_range1_bisection_stays_in_the_window():
    recorder = Recorder(range1_readings(700.0))
    assert choose_sel(recorder, 125.0, codes=RANGE1_WINDOW)[0] == 24
    assert min(recorder.calls) >= 24


@pytest.mark.parametrize("codes", [range(24, 65), range(-1, 64), range(24, 64, 2), range(30, 30)])
def test_choose_sel_refuses_codes_outside_sel(codes):
    with pytest.raises(TrimError):
        choose_sel(Recorder(range1_readings(400.0)), 125.0, codes=codes)


def test_start_outside_the_window_is_refused():
    with pytest.raises(TrimError):
        choose_sel(Recorder(range1_readings(400.0)), 125.0, start=10, codes=RANGE1_WINDOW)


def test_table_needs_no_range1_reading_below_the_window():
    rows = [row for row in model_rows() if not (row[1] == 1 and row[3] < 24)]
    result = trim_from_table(rows, 125.0)
    assert result.range_code == 1
    assert result.sel == 41


# RANGE 0 START CODE
@pytest.mark.parametrize("vcore_mv", [310.0, 379.5, 458.0, 480.0])
def test_range0_start_lies_next_to_the_nearest_code(vcore_mv):
    readings = {sel: vcore_mv * (65 + sel) / 128 for sel in SEL_CODES}
    start = range0_start(readings[TC_SEL])
    assert abs(start - min(SEL_CODES, key=lambda sel: abs(readings[sel] - 250.0))) <= 1


def test_range0_start_stays_inside_sel():
    assert range0_start(100.0) == 63
    assert range0_start(400.0) == 0


@pytest.mark.parametrize("reading", [0.0, -3.0, float("nan")])
def test_range0_start_refuses_a_bad_reading(reading):
    with pytest.raises(TrimError):
        range0_start(reading)


def test_walk_from_range0_start_matches_bisection():
    for vcore_mv in (300.0, 350.0, 379.5, 420.0, 470.0):
        readings = {sel: vcore_mv * (65 + sel) / 128 + 0.4 for sel in SEL_CODES}
        walked = Recorder(readings)
        assert choose_sel(walked, 250.0, start=range0_start(readings[TC_SEL])) == choose_sel(Recorder(readings), 250.0)
        assert len(walked.calls) <= 4
