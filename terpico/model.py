"""The macro's model: its equations, as models/terpico.va writes them, and the fits that take
their parameters from the block benches. Temperatures are in C and t is the distance from 25 C."""
import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5       # V/K
KELVIN = 273.15
TAPS = 128
MUX_TAPS = 64
LEVELS = 6
BASE_UNITS = 4
SUPPLY = 0.6                            # V, where the source's surface is fitted
CORE_REFERENCE = 0.4                    # V, centre of the polynomial surfaces
CORE_RANGE = (0.15, 0.6)                # V, where the stack's surface is fitted and holds
BODY_RANGE = (-0.15, 0.15)              # V, core minus CORE_REFERENCE for the source
T_RANGE = (-25.0, 45.0)                 # t of 0 to 70 C
SOURCE_DEGREE = (3, 3)                  # powers of t and of the body voltage
STACK_DEGREE = (4, 4)                   # powers of t and of the core voltage
SUPPLY_TERMS = 3                        # (vdd - 0.6), its square and its product with t
STRING_TERMS = ("str_ln_is25", "str_t1", "str_t2", "str_t3", "str_x1", "str_x2", "str_xt")

# OFF DEVICES OF THE TREE
# ln of a class's channel current over its drain saturation is a polynomial in the gate drive u
# (source minus gate), t, the drain voltage d and the well bias w (well minus source), held
# inside the ranges below. Under U_RANGE it carries on with the slope at the edge.
PASS_CLASSES = ("short", "long", "dummy")
U_RANGE = (-0.5, -0.1)
D_RANGE = (0.005, 0.3)
W_RANGE = (0.0, 0.45)
U_STEP = 0.01                           # V, for the slope at the lower edge of u
PASS_TERMS = 35

# Classes of the off devices, the gates they sit on and the wells below them
SHORT, LONG, DUMMY, RANGE = range(4)
SELECT_GATE, UPPER_GATE, LOWER_GATE = range(3)
UPPER_WELL, LOWER_WELL, OUTPUT_WELL = range(3)
OFF_SCALES = ("off_short", "off_long", "off_dummy", "off_range")
RAIL_KNEE = 0.01                        # V, rounding of rail0's clamp at vdd
SOLVE_ROUNDS = 5                        # passes of leakage against node voltages
TOP_STEPS = 4                           # Newton steps on the top unit's current in each pass
UNIT_STEPS = 4                          # Newton steps on each unit's voltage in each of those


class FitError(ValueError):
    """A block bench's readings are missing, malformed or do not fit the model's equations."""


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + KELVIN)


def saturation(volts, celsius):
    """1 - exp(-V/VT), which takes a subthreshold current to zero at zero bias."""
    return -np.expm1(-np.asarray(volts, dtype=float) / thermal_voltage(celsius))


def surface(coefficients, t, x):
    """sum of c[i][j] t^i x^j."""
    return sum(value * t ** i * x ** j for (i, j), value in coefficients.items())


def _edge_surface(coefficients, t, x, low, high):
    """The surface inside [low, high] in x, and carried on straight with its edge slope outside,
    so that an exponential of it never runs away during a Newton step."""
    inside = min(max(x, low), high)
    slope = sum(value * t ** i * j * inside ** (j - 1) for (i, j), value in coefficients.items() if j > 0)
    return surface(coefficients, t, inside) + slope * (x - inside)


def _clamp_t(celsius):
    return min(max(float(celsius) - 25.0, T_RANGE[0]), T_RANGE[1])


def _coefficients(p, prefix, degree):
    return {(i, j): p[f"{prefix}{i}{j}"] for i in range(degree[0] + 1) for j in range(degree[1] + 1)}


# EQUATIONS
def unit_source_current(p, vcore, vdd, celsius):
    """One native unit at VGS = 0. Its bulk is on vss, so the core voltage is its body bias; the
    surface holds that and the temperature, the supply terms its drain's pull."""
    t = _clamp_t(celsius)
    body = vcore - CORE_REFERENCE
    log_current = _edge_surface(_coefficients(p, "src_p", SOURCE_DEGREE), t, body, *BODY_RANGE)
    supply = vdd - SUPPLY
    log_current += p["src_v1"] * supply + p["src_v2"] * supply ** 2 + p["src_vt"] * supply * t
    return math.exp(log_current) * float(saturation(vdd - vcore, celsius))


def source_current(p, ctrl, vcore, vdd, celsius):
    """Four base units and the CTRL groups, 2^b units under bit b."""
    return (BASE_UNITS + ctrl) * unit_source_current(p, vcore, vdd, celsius)


def stack_current(p, vcore, celsius):
    """The two diodes: ln I over (t, Vcore), taken to zero current at zero voltage."""
    t = _clamp_t(celsius)
    low, high = CORE_RANGE
    log_current = _edge_surface(_coefficients(p, "stk_p", STACK_DEGREE), t, vcore - CORE_REFERENCE,
                                low - CORE_REFERENCE, high - CORE_REFERENCE)
    return math.exp(log_current) * float(saturation(vcore / 2, celsius))


def _unit_log(p, x, t):
    return (p["str_ln_is25"] + t * (p["str_t1"] + t * (p["str_t2"] + t * p["str_t3"]))
            + x * (p["str_x1"] + p["str_x2"] * x + p["str_xt"] * t))


def unit_current(p, volts, celsius):
    """One string unit at a few mV, a diode-connected subthreshold pMOS with its body on its source."""
    x = volts / float(thermal_voltage(celsius))
    return math.exp(_unit_log(p, x, float(celsius) - 25.0)) * -math.expm1(-x)


def unit_conductance(p, volts, celsius):
    """dI/dV of one unit, from the same law."""
    vt = float(thermal_voltage(celsius))
    t = float(celsius) - 25.0
    x = volts / vt
    slope = p["str_x1"] + 2 * p["str_x2"] * x + p["str_xt"] * t
    return math.exp(_unit_log(p, x, t)) / vt * (slope * -math.expm1(-x) + math.exp(-x))


def unit_voltage(p, current, celsius, guess):
    """The voltage at which one unit carries the current, by Newton's method on ln |I| from a
    guess, which keeps a step sane when the current is many times the last one's. A current that
    flows up the string gives a negative voltage."""
    vt = float(thermal_voltage(celsius))
    t = float(celsius) - 25.0
    sign = 1.0 if current >= 0 else -1.0
    target = math.log(max(abs(current), 1e-30))
    x = guess / vt if guess * sign > 0 else sign * 1e-3
    for _ in range(UNIT_STEPS):
        error = _unit_log(p, x, t) + math.log(abs(math.expm1(-x))) - target
        step = x - error / (p["str_x1"] + 2 * p["str_x2"] * x + p["str_xt"] * t + 1.0 / math.expm1(x))
        x = min(max(step, -30.0), 30.0) if step * sign > 0 else x / 4.0
    return x * vt


def well_leakage(p, volts, celsius):
    """Reverse current of one string n-well to the substrate: a saturating junction and the
    simulator's gmin across it."""
    t = float(celsius) - 25.0
    saturating = math.exp(p["well_ln_is25"] + p["well_t1"] * t + p["well_t2"] * t ** 2)
    return saturating * float(saturation(volts, celsius)) + p["well_g"] * volts


def junction_leakage(p, volts, celsius):
    """Reverse current of the p+ diffusions of one pass device into a well held volts above them."""
    t = float(celsius) - 25.0
    saturating = math.exp(p["jn_ln_is25"] + p["jn_t1"] * t + p["jn_t2"] * t ** 2)
    return saturating * float(saturation(volts, celsius)) + p["jn_g"] * volts


def pass_basis(u, t, d, w):
    """The terms of an off device's law, in the order of its parameters pass_<class>_<k>."""
    terms = [t ** i * u ** j for i in range(3) for j in range(4)]
    for f in (d, math.log(d), math.sqrt(d), d * d):
        terms += [f, f * u, f * t, f * u * u]
    terms += [w, w * u, w * t, w * w, w * d, w * u * u, w * w * u]
    return terms


def pass_current(p, name, u, drain, well, celsius):
    """Channel current of one off device of a class at gate drive u, drain voltage and well bias."""
    t = float(celsius) - 25.0
    d = min(max(drain, D_RANGE[0]), D_RANGE[1])
    w = min(max(well, W_RANGE[0]), W_RANGE[1])
    inside = min(max(u, U_RANGE[0]), U_RANGE[1])
    coefficients = [p[f"pass_{name}_{k}"] for k in range(PASS_TERMS)]
    log_current = sum(c * b for c, b in zip(coefficients, pass_basis(inside, t, d, w)))
    if u < U_RANGE[0]:
        lower = sum(c * b for c, b in zip(coefficients, pass_basis(U_RANGE[0] + U_STEP, t, d, w)))
        log_current += (u - U_RANGE[0]) * (lower - log_current) / U_STEP
    return math.exp(log_current) * float(saturation(drain, celsius))


def output_current(p, volts, vdd, celsius):
    """Current that the network on the mux output draws from it: its junctions to the substrate
    out, and the assist's off nMOS switches on vdd in, which grows as the output falls."""
    t = float(celsius) - 25.0
    x = volts / float(thermal_voltage(celsius))
    out = math.exp(p["out_j0"] + t * (p["out_j1"] + t * p["out_j2"])) * -math.expm1(-x) + p["out_g"] * volts
    inward = math.exp(p["out_k0"] + t * (p["out_k1"] + t * p["out_k2"]) - x * (p["out_k3"] + p["out_k4"] * t))
    return out - inward * float(saturation(vdd - volts, celsius))


# TREE
# Half h holds taps 64 h to 64 h + 63 and SEL = s routes the local tap q = 63 - s of each half
# onto the half's root.
def routed(level, index, local):
    """Local tap that the code routes onto node index of a level in one half (level 0 is the tap)."""
    return index * (1 << level) + local % (1 << level)


def matched_levels(tap, local):
    """Levels whose node the code routes onto a local tap (six on the routed tap itself)."""
    levels = 0
    while levels < LEVELS and (tap - local) % (2 << levels) == 0:
        levels += 1
    return levels


def tree(rails_on, range_code, local, long_taps):
    """The off devices of the tree: arrays of the taps on their two sides, class, gate and well.
    Each inner node is stood for by the tap the code routes onto it. A pass device is long where
    every tap below it lies above n(long_taps). With the wells on n0 the dummies run along the
    whole tree; on the rails each half has its own."""
    first, second, kind, gate, well = [], [], [], [], []

    def add(a, b, device, gate_kind, well_kind):
        first.append(a)
        second.append(b)
        kind.append(device)
        gate.append(gate_kind)
        well.append(well_kind)

    for half in (0, 1):
        base = MUX_TAPS * half
        for level in range(1, LEVELS + 1):
            bit = (local >> (level - 1)) & 1
            for parent in range(MUX_TAPS >> level):
                child = 2 * parent + 1 - bit
                whole = (base >> (level - 1)) + child
                device = LONG if (whole + 1) << (level - 1) <= long_taps else SHORT
                add(base + routed(level, parent, local), base + routed(level - 1, child, local), device,
                    SELECT_GATE, half)
            if rails_on:
                for pair in range((MUX_TAPS >> (level - 1)) // 2 - 1):
                    add(base + routed(level - 1, 2 * pair + 1, local), base + routed(level - 1, 2 * pair + 2, local),
                        DUMMY, UPPER_GATE + half, half)
    if not rails_on:
        for level in range(1, LEVELS + 1):
            for pair in range((TAPS >> (level - 1)) // 2 - 1):
                ends = []
                for index in (2 * pair + 1, 2 * pair + 2):
                    half = (index << (level - 1)) // MUX_TAPS
                    ends.append(MUX_TAPS * half + routed(level - 1, index - ((MUX_TAPS * half) >> (level - 1)), local))
                add(*ends, DUMMY, UPPER_GATE, UPPER_WELL)
    off_half = 1 - range_code
    add(MUX_TAPS * range_code + local, MUX_TAPS * off_half + local, RANGE, SELECT_GATE,
        OUTPUT_WELL if rails_on and off_half == 1 else off_half)
    return {name: np.array(values) for name, values in
            zip(("first", "second", "kind", "gate", "well"), (first, second, kind, gate, well))}


def rails(p, vcore, vdd, celsius):
    """The two well potentials. With the wells on n0 both are the core; the rails follow n0 and
    n64, and rail0 is held under vdd."""
    if not p["mux_rails"]:
        return vcore, vcore
    t = float(celsius) - 25.0
    follower = p["rail0_a"] + p["rail0_b"] * vcore + p["rail0_c"] * t
    rail0 = 0.5 * (vdd + follower - math.sqrt((vdd - follower) ** 2 + RAIL_KNEE ** 2))
    return rail0, p["rail1_a"] + p["rail1_b"] * vcore + p["rail1_c"] * t


def gate_levels(p, vcore, vdd, celsius):
    """High level of the select lines and of each half's dummies."""
    if not p["mux_rails"]:
        return vdd, vdd, vdd
    rail0, rail1 = rails(p, vcore, vdd, celsius)
    return rail0, rail0, rail1


def mux_currents(p, volts, range_code, sel_code, vdd, celsius):
    """Current out of each string node into the mux at the node voltages volts (128 values), and
    the current that the path brings down from the output onto the selected tap."""
    local = MUX_TAPS - 1 - sel_code
    selected = MUX_TAPS * range_code + local
    wells = rails(p, volts[0], vdd, celsius)
    gates = gate_levels(p, volts[0], vdd, celsius)
    currents = [0.0] * TAPS

    # JUNCTIONS
    for node in range(TAPS if p["jn_tap"] or p["jn_level"] else 0):
        levels = matched_levels(node % MUX_TAPS, local)
        bias = wells[node // MUX_TAPS] - volts[node]
        currents[node] -= (p["jn_tap"] + levels * p["jn_level"]) * junction_leakage(p, bias, celsius)

    # OFF DEVICES
    devices = tree(p["mux_rails"], range_code, local, p["mux_long_taps"])
    path = 0.0
    for a, b, kind, gate, well in zip(*(devices[name] for name in ("first", "second", "kind", "gate", "well"))):
        if p[OFF_SCALES[kind]] == 0:
            continue
        high, low = (a, b) if volts[a] >= volts[b] else (b, a)
        body = volts[selected] if well == OUTPUT_WELL else wells[well]
        law = PASS_CLASSES[SHORT if kind == RANGE else kind]          # the RANGE devices are short pass devices
        flow = p[OFF_SCALES[kind]] * pass_current(p, law, volts[high] - gates[gate], volts[high] - volts[low],
                                                   body - volts[high], celsius)
        currents[high] += flow
        currents[low] -= flow
        if kind == RANGE:
            path += flow if high != selected else -flow

    # OUTPUT
    output = volts[selected]
    own = (p["out_scale"] * output_current(p, output, vdd, celsius)
           - p["out_push"] * junction_leakage(p, wells[0] - output, celsius))
    currents[selected] += own
    return currents, path - own


def path_resistance(p, range_code, volts, celsius):
    """Resistance of the on path from the output down to the selected tap at volts."""
    x = volts / float(thermal_voltage(celsius))
    t = float(celsius) - 25.0
    c = [p[f"path{range_code}_c{index}"] for index in range(4)]
    return math.exp(c[0] + c[1] * t + c[2] * x + c[3] * x * x)


def feed_current(p, vcore, celsius):
    """Current that the mux wells draw from n0 when they sit on it."""
    if p["mux_rails"]:
        return 0.0
    t = float(celsius) - 25.0
    return (p["feed_a"] * math.exp(p["feed_t1"] * t + p["feed_t2"] * t ** 2) * float(saturation(vcore, celsius))
            + p["feed_g"] * vcore)


def taps(p, vcore, range_code, sel_code, vdd, celsius, factors=None):
    """The string hung from the core with every node's leakage: node voltages, the current into
    n0 from the core (string, n0's own leakage and the wells' feed) and the output voltage. The
    leakage is taken at the last pass's node voltages, and each pass finds the top unit's current
    that brings the chain down to vss. factors scale each unit's current (mismatch)."""
    factors = [1.0] * TAPS if factors is None else factors
    total = sum(1.0 / factor for factor in factors)
    volts, cumulative = [], 0.0
    for factor in factors:
        volts.append(vcore * (1.0 - cumulative / total))
        cumulative += 1.0 / factor
    drops = [vcore / total / factor for factor in factors]
    for _ in range(SOLVE_ROUNDS):
        mux, path = mux_currents(p, volts, range_code, sel_code, vdd, celsius)
        leak = [well_leakage(p, v, celsius) + m for v, m in zip(volts, mux)]
        top = factors[0] * unit_current(p, drops[0], celsius)
        for _ in range(TOP_STEPS):
            flow, span, resistance = top, 0.0, 0.0
            for unit in range(TAPS):
                if unit > 0:
                    flow -= leak[unit]
                drops[unit] = unit_voltage(p, flow / factors[unit], celsius, drops[unit])
                span += drops[unit]
                resistance += 1.0 / (factors[unit] * unit_conductance(p, drops[unit], celsius))
            top -= (span - vcore) / resistance
        level = vcore
        for unit in range(TAPS):
            volts[unit] = min(max(level, 0.0), vdd)       # held inside the rails while far from the solution
            level -= drops[unit]
    mux, path = mux_currents(p, volts, range_code, sel_code, vdd, celsius)
    selected = MUX_TAPS * range_code + MUX_TAPS - 1 - sel_code
    core = top + well_leakage(p, vcore, celsius) + mux[0] + feed_current(p, vcore, celsius)
    return volts, core, volts[selected] + path * path_resistance(p, range_code, volts[selected], celsius)


def macro(p, ctrl_code, range_code, sel_code, vdd, celsius):
    """The core voltage that balances source against stack and string, by the secant method, and
    vref."""
    def balance(vcore):
        _, drawn, vref = taps(p, vcore, range_code, sel_code, vdd, celsius)
        supplied = source_current(p, ctrl_code, vcore, vdd, celsius)
        return math.log(supplied) - math.log(stack_current(p, vcore, celsius) + drawn), vref

    low, high = 0.3, 0.31
    (f_low, _), (f_high, vref) = balance(low), balance(high)
    for _ in range(30):
        if f_high == f_low:
            break
        low, high, f_low = high, high - f_high * (high - low) / (f_high - f_low), f_high
        f_high, vref = balance(high)
        if abs(high - low) < 1e-9:
            break
    else:
        raise FitError(f"the model's core did not settle at CTRL {ctrl_code}, {celsius} C")
    return high, vref


# FITS
def _least_squares(columns, target, what):
    matrix = np.column_stack(columns)
    target = np.asarray(target, dtype=float)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise FitError(f"{what}: a reading is not a finite number")
    if matrix.shape[0] < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError(f"{what}: too few independent readings for {matrix.shape[1]} parameters")
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    solution = solution / scale
    return solution, target - matrix @ solution


def _positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise FitError(f"{what}: no readings")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: a reading is not a finite number")
    if np.any(values <= 0):
        raise FitError(f"{what}: a current is zero or flows the wrong way")
    return values


def _surface_columns(points, degree):
    return [np.array([t ** i * x ** j for t, x in points]) for i in range(degree[0] + 1) for j in range(degree[1] + 1)]


def fit_source(readings):
    """readings {(vdd, vcore, celsius): [current out of the source at CTRL 0 and 31]}. The
    current is a straight line in CTRL whose slope is one unit's current; the surface is fitted at
    0.6 V and the supply terms to the other supplies."""
    units = {}
    for (vdd, vcore, celsius), currents in readings.items():
        currents = _positive(currents, "source")
        if len(currents) != 2:
            raise FitError(f"source: {len(currents)} codes at {vdd} V, {vcore} V, {celsius} C, not CTRL 0 and 31")
        slope = (currents[1] - currents[0]) / 31
        if slope <= 0 or not 0.5 < currents[0] / slope / BASE_UNITS < 2.0:
            raise FitError(f"source: {currents[0] / slope:.3g} units at CTRL 0 at {vdd} V, {vcore} V, {celsius} C, "
                           f"not {BASE_UNITS}")
        units[vdd, vcore, celsius] = slope / float(saturation(vdd - vcore, celsius))
    nominal = [(key, value) for key, value in units.items() if abs(key[0] - SUPPLY) < 1e-9]
    if not nominal:
        raise FitError(f"source: no readings at {SUPPLY} V")
    points = [(celsius - 25.0, vcore - CORE_REFERENCE) for (_, vcore, celsius), _ in nominal]
    solution, residual = _least_squares(_surface_columns(points, SOURCE_DEGREE),
                                        [math.log(value) for _, value in nominal], "source")
    names = [f"src_p{i}{j}" for i in range(SOURCE_DEGREE[0] + 1) for j in range(SOURCE_DEGREE[1] + 1)]
    parameters = dict(zip(names, solution))
    worst = float(np.max(np.abs(residual)))

    rows, target = [], []
    for (vdd, vcore, celsius), value in units.items():
        if (SUPPLY, vcore, celsius) in units and abs(vdd - SUPPLY) > 1e-9:
            supply, t = vdd - SUPPLY, celsius - 25.0
            rows.append([supply, supply ** 2, supply * t])
            target.append(math.log(value / units[SUPPLY, vcore, celsius]))
    if rows:
        supply_terms, residual = _least_squares(np.array(rows).T, target, "source supply")
        worst = max(worst, float(np.max(np.abs(residual))))
    else:
        supply_terms = [0.0] * SUPPLY_TERMS
    parameters.update(zip(["src_v1", "src_v2", "src_vt"], supply_terms))
    return {name: float(value) for name, value in parameters.items()}, worst


def fit_stack(readings):
    """readings {(current, celsius): core volts}, fitted where the core can sit."""
    points, target = [], []
    for (current, celsius), volts in readings.items():
        if not math.isfinite(volts):
            raise FitError("stack: a reading is not a finite number")
        if CORE_RANGE[0] <= volts <= CORE_RANGE[1]:
            _positive([current], "stack")
            points.append((celsius - 25.0, volts - CORE_REFERENCE))
            target.append(math.log(current / float(saturation(volts / 2, celsius))))
    solution, residual = _least_squares(_surface_columns(points, STACK_DEGREE), target, "stack")
    names = [f"stk_p{i}{j}" for i in range(STACK_DEGREE[0] + 1) for j in range(STACK_DEGREE[1] + 1)]
    return {name: float(value) for name, value in zip(names, solution)}, float(np.max(np.abs(residual)))


def fit_string(readings):
    """readings {(vcore, celsius): (top, bottom)}: the unit's law from the current at the top,
    with every unit at a 128th of the core."""
    rows, target = [], []
    for (vcore, celsius), (top, _) in readings.items():
        _positive([top], "string")
        x = vcore / TAPS / float(thermal_voltage(celsius))
        t = celsius - 25.0
        rows.append([1.0, t, t ** 2, t ** 3, x, x * x, x * t])
        target.append(math.log(top / -math.expm1(-x)))
    solution, residual = _least_squares(np.array(rows).T, target, "string")
    return {name: float(value) for name, value in zip(STRING_TERMS, solution)}, float(np.max(np.abs(residual)))


def _junction_law(readings, prefix, what):
    """A reverse-biased junction: its saturation current at each temperature and one gmin shared
    by all are fitted together, then ln Is(T) as a quadratic in t. Points at zero bias carry no
    current and are left out."""
    readings = {key: current for key, current in readings.items() if key[0] > 0}
    temperatures = sorted({celsius for _, celsius in readings})
    rows, target = [], []
    for (volts, celsius), current in readings.items():
        _positive([current], what)
        row = [float(saturation(volts, celsius)) * (celsius == when) for when in temperatures] + [volts]
        rows.append(np.array(row) / current)
        target.append(1.0)
    solution, _ = _least_squares(np.array(rows).T, target, what)
    points = [(when - 25.0, math.log(value)) for when, value in zip(temperatures, solution[:-1]) if value > 0]
    if len(points) < 3:
        raise FitError(f"{what}: a saturation current is zero or negative at most temperatures")
    law, _ = _least_squares([np.ones(len(points)), np.array([t for t, _ in points]),
                             np.array([t * t for t, _ in points])], [value for _, value in points], f"{what} law")
    return {f"{prefix}_ln_is25": float(law[0]), f"{prefix}_t1": float(law[1]), f"{prefix}_t2": float(law[2]),
            f"{prefix}_g": float(solution[-1])}


def fit_well(readings):
    """readings {(volts, celsius): reverse current of one string n-well}."""
    fitted = _junction_law(readings, "well", "n-well")
    worst = max(abs(math.log(well_leakage(fitted, volts, celsius) / current))
                for (volts, celsius), current in readings.items() if volts > 0)
    return fitted, worst


def fit_junction(readings):
    """readings {(volts, celsius): current from a well into the diffusions of one pass device}."""
    fitted = _junction_law(readings, "jn", "pass junction")
    worst = max(abs(math.log(junction_leakage(fitted, volts, celsius) / current))
                for (volts, celsius), current in readings.items() if volts > 0)
    return fitted, worst


def fit_pass(readings):
    """readings {(class, vsource, vdrain, vwell, celsius): amps} of off devices at a gate of
    0.6 V. Each class's law is fitted where its gate drive lies inside U_RANGE; currents near the
    simulator's floor are left out. Returns the parameters and the worst residual in ln I."""
    fitted, worst = {}, 0.0
    for name in PASS_CLASSES:
        rows, target = [], []
        for (kind, source, drain, well, celsius), current in readings.items():
            u = source - PASS_GATE
            if kind != name or current <= PASS_FLOOR or not U_RANGE[0] - 1e-9 <= u <= U_RANGE[1] + 1e-9:
                continue
            rows.append(pass_basis(u, celsius - 25.0, drain, well))
            target.append(math.log(current / float(saturation(drain, celsius))))
        if len(rows) < 2 * PASS_TERMS:
            raise FitError(f"pass devices: {len(rows)} readings of the {name} class")
        solution, residual = _least_squares(np.array(rows).T, target, f"pass devices {name}")
        fitted.update({f"pass_{name}_{k}": float(value) for k, value in enumerate(solution)})
        worst = max(worst, float(np.max(np.abs(residual))))
    return fitted, worst


PASS_GATE = 0.6                         # V, gate of the pass device bench
PASS_FLOOR = 1e-18                      # A, the simulator's gmin at a volt


def fit_output(readings, vdd):
    """readings {(volts, celsius): current drawn from the forced mux output}. The outward
    junction law is fitted to the readings where the assist's inward leak has died away, then the
    inward leak's law to what remains at the low outputs; both are refitted once against each
    other. Returns the parameters and the worst residual over the largest current at its
    temperature."""
    volts = np.array([key[0] for key in readings])
    celsius = np.array([key[1] for key in readings])
    current = np.array(list(readings.values()))
    if not np.all(np.isfinite(current)):
        raise FitError("output: a reading is not a finite number")
    t = celsius - 25.0
    vt = thermal_voltage(celsius)
    x = volts / vt
    fitted = {"out_k0": -200.0, "out_k1": 0.0, "out_k2": 0.0, "out_k3": 1.0, "out_k4": 0.0}
    for _ in range(2):
        inward = np.array([output_current({**fitted, "out_j0": -200.0, "out_j1": 0.0, "out_j2": 0.0, "out_g": 0.0},
                                          v, vdd, c) for v, c in zip(volts, celsius)])
        outward = current - inward
        temperatures = sorted(set(celsius))
        high = volts >= OUTPUT_KNEE
        rows = np.column_stack([np.array([(celsius == when) * -np.expm1(-x) for when in temperatures]).T, volts])
        solution, _ = _least_squares(rows[high].T / outward[high], np.ones(int(high.sum())), "output junctions")
        points = [(when - 25.0, math.log(value)) for when, value in zip(temperatures, solution[:-1]) if value > 0]
        if len(points) < 3:
            raise FitError("output: the outward current is zero or negative at most temperatures")
        law, _ = _least_squares([np.ones(len(points)), np.array([p for p, _ in points]),
                                 np.array([p * p for p, _ in points])], [v for _, v in points], "output junction law")
        fitted.update(out_j0=float(law[0]), out_j1=float(law[1]), out_j2=float(law[2]), out_g=float(solution[-1]))
        outward = np.array([output_current({**fitted, "out_k0": -200.0}, v, vdd, c) for v, c in zip(volts, celsius)])
        remainder = (outward - current) / saturation(vdd - volts, celsius)
        low = (volts < OUTPUT_KNEE) & (remainder > 0.1 * np.abs(outward))
        if low.sum() < 8:
            raise FitError(f"output: {int(low.sum())} readings show the inward leak, fewer than 8")
        law, _ = _least_squares([np.ones(int(low.sum())), t[low], t[low] ** 2, -x[low], -x[low] * t[low]],
                                np.log(remainder[low]), "output inward law")
        fitted.update({f"out_k{index}": float(value) for index, value in enumerate(law)})
    model = np.array([output_current(fitted, v, vdd, c) for v, c in zip(volts, celsius)])
    worst = 0.0
    for when in set(celsius):
        chosen = celsius == when
        worst = max(worst, float(np.max(np.abs(model[chosen] - current[chosen])) / np.max(np.abs(current[chosen]))))
    return fitted, worst


OUTPUT_KNEE = 0.2                       # V, above which the assist's inward leak is left to the fit's second pass


def fit_rails(form, records, vdd):
    """The mux's form and its rails' laws from the divider readings. rail0's follower line is
    read through the inverse of its rounded clamp; a rail0 that sits on the clamp at every
    reading keeps a follower line a tenth of a volt above it."""
    if form == "core":
        return {"mux_rails": 0, **{f"rail{index}_{name}": 0.0 for index in (0, 1) for name in "abc"}}, 0.0
    fitted = {"mux_rails": 1}
    for index in (0, 1):
        rows = []
        for record in records:
            rail = record[f"rail{index}"]
            if index == 0:
                if rail > vdd - RAIL_KNEE:
                    continue
                rail = (vdd ** 2 + RAIL_KNEE ** 2 - (vdd - 2 * rail) ** 2) / (4 * (vdd - rail))
            rows.append((record["vcore"], record["celsius"] - 25.0, rail))
        if index == 0 and len(rows) < 3:
            fitted.update(rail0_a=vdd + 0.1, rail0_b=0.0, rail0_c=0.0)
            continue
        solution, _ = _least_squares([np.ones(len(rows)), np.array([row[0] for row in rows]),
                                      np.array([row[1] for row in rows])], [row[2] for row in rows], f"rail{index}")
        fitted.update({f"rail{index}_{name}": float(value) for name, value in zip("abc", solution)})
    worst = max(max(abs(value - record[f"rail{index}"])
                    for index, value in enumerate(rails(fitted, record["vcore"], vdd, record["celsius"])))
                for record in records)
    return fitted, worst


MUX_NAMES = ("jn_tap", "jn_level", "out_scale", "out_push") + OFF_SCALES


def mux_columns(parameters, record, vdd):
    """Each mux amplitude's share of the current out of every string node at one divider reading,
    at its measured node voltages: a (amplitudes, taps) array, linear in the amplitudes."""
    unit = {name: 0.0 for name in MUX_NAMES}
    columns = []
    for name in MUX_NAMES:
        trial = {**parameters, **unit, name: 1.0}
        currents, _ = mux_currents(trial, record["node"], record["range"], record["code"], vdd, record["celsius"])
        columns.append(currents)
    return np.array(columns)


def string_leakage(parameters, record):
    """The current out of each string node into the mux at one divider reading, from the node's
    balance of its two units and its n-well by the model's own laws, so that a fit to these
    currents makes the model's chain give back the node voltages that were read. At n0 it is the
    core source's current less the top unit, the n-well and the wells' feed."""
    volts, celsius = record["node"], record["celsius"]
    if len(volts) != TAPS or not all(math.isfinite(value) for value in volts):
        raise FitError("divider: a reading does not hold every string node")
    drops = [a - b for a, b in zip(volts, volts[1:] + [0.0])]
    flows = [unit_current(parameters, drop, celsius) for drop in drops]
    into = [record["core"] - feed_current(parameters, volts[0], celsius)] + flows[:-1]
    return [flow_in - flow_out - well_leakage(parameters, value, celsius)
            for flow_in, flow_out, value in zip(into, flows, volts)]


def fit_mux(records, parameters, vdd):
    """The mux amplitudes by least squares over every string node of every divider reading. Each
    row is weighted by the unit's resistance, so its residual is the voltage it would drop across
    one unit. Returns the amplitudes and the worst error of a reading's selected tap that the
    residual currents would leave, in V, from the string's linear response to a current at a node."""
    if not records:
        raise FitError("divider: no readings")
    blocks, targets, weights, scales = [], [], [], []
    for record in records:
        measured = np.array(string_leakage(parameters, record))
        resistance = 1.0 / unit_conductance(parameters, record["vcore"] / TAPS, record["celsius"])
        # A reading whose leakage swamps the string is weighted down by that ratio, so that the
        # few percent of an off law's error there does not set the amplitudes for the rest.
        string = unit_current(parameters, record["vcore"] / TAPS, record["celsius"])
        weight = resistance / (1.0 + 0.5 * float(np.sum(np.abs(measured))) / string)
        blocks.append(mux_columns(parameters, record, vdd).T * weight)
        targets.append(measured * weight)
        weights.append(weight)
        scales.append(resistance)
    solution, residual = _least_squares(np.vstack(blocks).T, np.concatenate(targets), "divider")
    residual = residual.reshape(len(records), TAPS) * (np.array(scales) / np.array(weights))[:, None]
    nodes = np.arange(TAPS)
    worst = 0.0
    for record, row in zip(records, residual):
        selected = MUX_TAPS * record["range"] + MUX_TAPS - 1 - record["code"]
        response = np.minimum(nodes, selected) * (TAPS - np.maximum(nodes, selected)) / TAPS
        worst = max(worst, abs(float(row[1:] @ response[1:])))
    return dict(zip(MUX_NAMES, map(float, solution))), worst


def fit_path(records, parameters, vdd):
    """ln of each range's path resistance as a quadratic in the selected tap over VT and linear
    in t, from the readings whose output stands clear of its tap in the direction of the path's
    current. Returns the parameters and the worst error of the output's offset, in V."""
    fitted, worst = {}, 0.0
    for range_code in (0, 1):
        points = []
        for record in records:
            if record["range"] != range_code:
                continue
            selected = MUX_TAPS * range_code + MUX_TAPS - 1 - record["code"]
            _, path = mux_currents(parameters, record["node"], range_code, record["code"], vdd, record["celsius"])
            points.append((record, record["node"][selected], path, record["vref"] - record["node"][selected]))
        usable = [point for point in points if abs(point[3]) > PATH_RESOLUTION and point[3] * point[2] > 0]
        if len(usable) < 8:
            raise FitError(f"path: {len(usable)} readings of range {range_code} show the path's drop, fewer than 8")
        x = np.array([tap / float(thermal_voltage(record["celsius"])) for record, tap, _, _ in usable])
        t = np.array([record["celsius"] - 25.0 for record, _, _, _ in usable])
        solution, _ = _least_squares([np.ones(len(usable)), t, x, x * x],
                                     [math.log(drop / path) for _, _, path, drop in usable], f"path {range_code}")
        fitted.update({f"path{range_code}_c{index}": float(value) for index, value in enumerate(solution)})
        for record, tap, path, drop in points:
            worst = max(worst, abs(path * path_resistance(fitted, range_code, tap, record["celsius"]) - drop))
    return fitted, worst


PATH_RESOLUTION = 2e-6                  # V, smallest output offset read as the path's drop
FEED_GRID = [(0.04 + 0.005 * step, -4e-4 + 1e-4 * curve) for step in range(41) for curve in range(9)]


def fit_feed(records, parameters):
    """The wells' current from n0 when they sit on it, fitted to every reading. Returns the
    parameters and the worst residual as a share of the core current."""
    if parameters["mux_rails"]:
        return {"feed_a": 0.0, "feed_t1": 0.0, "feed_t2": 0.0, "feed_g": 0.0}, 0.0
    vcore = np.array([record["vcore"] for record in records])
    celsius = np.array([record["celsius"] for record in records])
    feed = np.array([record["feed"] for record in records])
    core = np.array([record["core"] for record in records])
    t = celsius - 25.0
    best = None
    for activation, curvature in FEED_GRID:
        law = np.exp(activation * t + curvature * t * t) * saturation(vcore, celsius)
        solution, residual = _least_squares([law / core, vcore / core], feed / core, "feed")
        score = float(residual @ residual)
        if best is None or score < best[0]:
            best = (score, activation, curvature, solution, residual)
    _, activation, curvature, solution, residual = best
    return ({"feed_a": float(solution[0]), "feed_t1": activation, "feed_t2": curvature, "feed_g": float(solution[1])},
            float(np.max(np.abs(residual))))


# DECK
def model_deck(card, name, ctrl_code, range_code, sel_code, trim, vdd, vtrim, instance=""):
    """The Verilog-A model in place of the macro, on the fixture's pins and sources; ngspice must
    have loaded the compiled module."""
    from terpico.bench import FIXTURE, PINS

    fixture = FIXTURE.read_text().replace(".include circuits/terpico.spice\n", "")
    line = f"Xdut {PINS} terpico"
    if line not in fixture:
        raise FitError(f"{FIXTURE.name} has no line '{line}' to put the model in")
    fixture = fixture.replace(line, f"Ndut {PINS} {name} {instance}".rstrip())
    return "\n".join(["* Terpico model", card,
                      f".param ctrl_code={ctrl_code} sel_code={sel_code} range_code={range_code} trim={trim} "
                      f"vdd={vdd} vtrim={vtrim}",
                      "Vsupply vdd 0 {vdd}", fixture, ".end", ""])
