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
# The on devices of the selected path follow a law of the same kind in the source's voltage
# above the gate at vss and the well bias, held inside ON_RANGE and W_RANGE.
ON_RANGE = (0.02, 0.5)
ON_TERMS = 21
ON_DRAIN = 0.15                         # V, drain below source in the on-device bench

# Classes of the off devices and the wells below them. Every off gate of the tree sits at one
# high level, vdd with the wells on n0 and rail0 on the rails.
SHORT, LONG, DUMMY, RANGE = range(4)
UPPER_WELL, LOWER_WELL, OUTPUT_WELL = range(3)
OFF_SCALES = ("off_short", "off_long", "off_dummy", "off_range")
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


def tree(p, range_code, local):
    """The off devices of the tree: arrays of the taps on their two sides, class and well. Each
    inner node is stood for by the tap the code routes onto it. A pass device is long where every
    tap below it lies above n(mux_long_taps), or where it joins the upper half's root and
    mux_long_root is set. With the wells on n0 the dummies run along the whole tree; on the rails
    each half has its own."""
    rails_on, long_taps = p["mux_rails"], p["mux_long_taps"]
    first, second, kind, well = [], [], [], []

    def add(a, b, device, well_kind):
        first.append(a)
        second.append(b)
        kind.append(device)
        well.append(well_kind)

    for half in (0, 1):
        base = MUX_TAPS * half
        for level in range(1, LEVELS + 1):
            bit = (local >> (level - 1)) & 1
            for parent in range(MUX_TAPS >> level):
                child = 2 * parent + 1 - bit
                whole = (base >> (level - 1)) + child
                long = (whole + 1) << (level - 1) <= long_taps or (p["mux_long_root"] and level == LEVELS and half == 0)
                add(base + routed(level, parent, local), base + routed(level - 1, child, local), LONG if long else SHORT,
                    half)
            if rails_on:
                for pair in range((MUX_TAPS >> (level - 1)) // 2 - 1):
                    add(base + routed(level - 1, 2 * pair + 1, local), base + routed(level - 1, 2 * pair + 2, local),
                        DUMMY, half)
    if not rails_on:
        for level in range(1, LEVELS + 1):
            for pair in range((TAPS >> (level - 1)) // 2 - 1):
                ends = []
                for index in (2 * pair + 1, 2 * pair + 2):
                    half = (index << (level - 1)) // MUX_TAPS
                    ends.append(MUX_TAPS * half + routed(level - 1, index - ((MUX_TAPS * half) >> (level - 1)), local))
                add(*ends, DUMMY, UPPER_WELL)
    off_half = 1 - range_code
    add(MUX_TAPS * range_code + local, MUX_TAPS * off_half + local, RANGE,
        OUTPUT_WELL if rails_on and off_half == 1 else off_half)
    return {name: np.array(values) for name, values in zip(("first", "second", "kind", "well"), (first, second, kind, well))}


def range_law(p, range_code):
    """The pass class whose law the off RANGE device follows: the lower one in range 0."""
    return PASS_CLASSES[p["mux_range_lower"] if range_code == 0 else p["mux_range_upper"]]


def rails(p, volts, vdd, celsius):
    """The two well potentials at the string's node voltages. With the wells on n0 both are the
    core; rail0 follows n0 and rail1 follows n64, each as a quadratic in its node and t, and rail0
    stays under vdd."""
    if not p["mux_rails"]:
        return volts[0], volts[0]
    t = float(celsius) - 25.0
    values = [sum(p[f"rail{index}_c{i}{j}"] * node ** i * t ** j for i in range(3) for j in range(3))
              for index, node in ((0, volts[0]), (1, volts[MUX_TAPS]))]
    return min(values[0], vdd), values[1]


def gate_level(p, vcore, vdd, celsius):
    """High level of every gate in the tree."""
    return rails(p, [vcore] * TAPS, vdd, celsius)[0] if p["mux_rails"] else vdd


def mux_currents(p, volts, range_code, sel_code, vdd, celsius, output=None):
    """Current out of each string node into the mux at the node voltages volts (128 values), with
    the mux output at output (by default on the selected tap), and the current that the output
    needs from the selected tap through the path."""
    local = MUX_TAPS - 1 - sel_code
    selected = MUX_TAPS * range_code + local
    output = volts[selected] if output is None else output
    wells = rails(p, volts, vdd, celsius)
    gate = gate_level(p, volts[0], vdd, celsius)
    currents = [0.0] * TAPS

    # JUNCTIONS
    for node in range(TAPS if p["jn_tap"] or p["jn_level"] else 0):
        levels = matched_levels(node % MUX_TAPS, local)
        bias = wells[node // MUX_TAPS] - volts[node]
        currents[node] -= (p["jn_tap"] + levels * p["jn_level"]) * junction_leakage(p, bias, celsius)

    # OFF DEVICES
    devices = tree(p, range_code, local)
    for a, b, kind, well in zip(*(devices[name] for name in ("first", "second", "kind", "well"))):
        if kind == RANGE or p[OFF_SCALES[kind]] == 0:
            continue
        high, low = (a, b) if volts[a] >= volts[b] else (b, a)
        flow = p[OFF_SCALES[kind]] * pass_current(p, PASS_CLASSES[kind], volts[high] - gate, volts[high] - volts[low],
                                                   wells[well] - volts[high], celsius)
        currents[high] += flow
        currents[low] -= flow

    # OUTPUT
    need, cross = output_need(p, volts, range_code, sel_code, vdd, celsius, output)
    currents[selected] += need
    currents[MUX_TAPS * (1 - range_code) + local] += cross
    return currents, need


def output_need(p, volts, range_code, sel_code, vdd, celsius, output):
    """What the mux output needs from the selected tap through the path, with the output at
    output: what its own network draws, less what the off RANGE device brings in from the other
    half's routed tap; and that device's current out of the other tap."""
    local = MUX_TAPS - 1 - sel_code
    other = volts[MUX_TAPS * (1 - range_code) + local]
    wells = rails(p, volts, vdd, celsius)
    body = output if p["mux_rails"] and range_code == 0 else wells[1 - range_code]
    high, low = max(output, other), min(output, other)
    flow = p["off_range"] * pass_current(p, range_law(p, range_code), high - gate_level(p, volts[0], vdd, celsius),
                                         high - low, body - high, celsius)
    cross = flow if other > output else -flow
    own = (p["out_scale"] * output_current(p, output, vdd, celsius)
           - p["out_push"] * junction_leakage(p, wells[0] - output, celsius))
    return own - cross, cross


def on_basis(u, t, w):
    """The terms of an on device's law, in the order of its parameters on_<class>_<k>."""
    return [t ** i * u ** j for i in range(3) for j in range(5)] + [w, w * u, w * t, w * w, w * u * u, w * w * u]


def on_current(p, name, source, well, celsius):
    """Forward current of one on pass device of a class with its gate at vss."""
    u = min(max(source, ON_RANGE[0]), ON_RANGE[1])
    w = min(max(well, W_RANGE[0]), W_RANGE[1])
    terms = on_basis(u, float(celsius) - 25.0, w)
    return math.exp(sum(p[f"on_{name}_{k}"] * term for k, term in enumerate(terms)))


def path_devices(p, range_code, local):
    """The on devices from the selected tap to the output: (class, well) of the six SEL levels of
    the selected half, then the RANGE device."""
    devices = []
    base = MUX_TAPS * range_code
    for level in range(1, LEVELS + 1):
        whole = (base >> (level - 1)) + (local >> (level - 1))
        long = (whole + 1) << (level - 1) <= p["mux_long_taps"] or (p["mux_long_root"] and level == LEVELS
                                                                      and range_code == 0)
        devices.append((LONG if long else SHORT, range_code))
    law = p["mux_range_lower"] if range_code else p["mux_range_upper"]
    devices.append((law, OUTPUT_WELL if p["mux_rails"] and range_code == 1 else range_code))
    return devices


def path_strength(p, volts, range_code, sel_code, vdd, celsius):
    """Forward current that the selected path passes once the output stands a few VT below its
    tap. In weak inversion a chain of devices on one gate carries the reciprocal of the sum of
    their own forward currents' reciprocals, each taken at the tap's voltage."""
    local = MUX_TAPS - 1 - sel_code
    tap = volts[MUX_TAPS * range_code + local]
    wells = rails(p, volts, vdd, celsius)
    resistance = 0.0
    for kind, well in path_devices(p, range_code, local):
        bias = 0.0 if well == OUTPUT_WELL else wells[well] - tap
        resistance += 1.0 / on_current(p, PASS_CLASSES[kind], tap, bias, celsius)
    return p[f"path{range_code}_scale"] / resistance


def path_current(strength, tap, output, celsius):
    """Current of the on path from the selected tap up to the output."""
    return strength * -math.expm1((output - tap) / float(thermal_voltage(celsius)))


def output_voltage(p, volts, range_code, sel_code, vdd, celsius):
    """The mux output where the path passes what the output needs, by Newton's method from the
    selected tap with a numerical slope and steps held under OUTPUT_STEP."""
    selected = MUX_TAPS * range_code + MUX_TAPS - 1 - sel_code
    tap = volts[selected]
    strength = path_strength(p, volts, range_code, sel_code, vdd, celsius)

    def excess(output):
        return (path_current(strength, tap, output, celsius)
                - output_need(p, volts, range_code, sel_code, vdd, celsius, output)[0])

    output = tap
    for _ in range(OUTPUT_STEPS):
        value = excess(output)
        slope = (excess(output + OUTPUT_DELTA) - value) / OUTPUT_DELTA
        step = -value / slope if slope < 0 else -OUTPUT_STEP
        output += max(-OUTPUT_STEP, min(OUTPUT_STEP, step))
    return output


OUTPUT_STEPS = 10
OUTPUT_DELTA = 1e-5                     # V
OUTPUT_STEP = 0.05                      # V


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
    leakage is taken at the last pass's node and output voltages, and each pass finds the top
    unit's current that brings the chain down to vss. factors scale each unit's current
    (mismatch)."""
    factors = [1.0] * TAPS if factors is None else factors
    total = sum(1.0 / factor for factor in factors)
    volts, cumulative = [], 0.0
    for factor in factors:
        volts.append(vcore * (1.0 - cumulative / total))
        cumulative += 1.0 / factor
    drops = [vcore / total / factor for factor in factors]
    selected = MUX_TAPS * range_code + MUX_TAPS - 1 - sel_code
    output = volts[selected]
    for _ in range(SOLVE_ROUNDS):
        mux, _ = mux_currents(p, volts, range_code, sel_code, vdd, celsius, output)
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
        output = output_voltage(p, volts, range_code, sel_code, vdd, celsius)
    mux, _ = mux_currents(p, volts, range_code, sel_code, vdd, celsius, output)
    core = top + well_leakage(p, vcore, celsius) + mux[0] + feed_current(p, vcore, celsius)
    return volts, core, output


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


RAIL_TERMS = [f"c{i}{j}" for i in range(3) for j in range(3)]


def fit_rails(form, records, vdd):
    """The mux's form and its rails' laws from the divider readings: rail0 a quadratic in n0 and
    in t, rail1 in n64 and t."""
    if form == "core":
        return {"mux_rails": 0, **{f"rail{index}_{name}": 0.0 for index in (0, 1) for name in RAIL_TERMS}}, 0.0
    fitted = {"mux_rails": 1}
    for index, node in ((0, 0), (1, MUX_TAPS)):
        columns = [np.array([record["node"][node] ** i * (record["celsius"] - 25.0) ** j for record in records])
                   for i in range(3) for j in range(3)]
        solution, _ = _least_squares(columns, [record[f"rail{index}"] for record in records], f"rail{index}")
        fitted.update({f"rail{index}_{name}": float(value) for name, value in zip(RAIL_TERMS, solution)})
    worst = max(max(abs(value - record[f"rail{index}"])
                    for index, value in enumerate(rails(fitted, record["node"], vdd, record["celsius"])))
                for record in records)
    return fitted, worst


MUX_NAMES = ("jn_tap", "jn_level", "out_scale", "out_push") + OFF_SCALES


def mux_columns(parameters, record, vdd):
    """Each mux amplitude's share of the current out of every string node at one divider reading,
    at its measured node and output voltages: a (amplitudes, taps) array, linear in the amplitudes."""
    unit = {name: 0.0 for name in MUX_NAMES}
    columns = []
    for name in MUX_NAMES:
        trial = {**parameters, **unit, name: 1.0}
        currents, _ = mux_currents(trial, record["node"], record["range"], record["code"], vdd, record["celsius"],
                                   record["vref"])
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
    """Each range's path strength as the on-device chain's own, times a scale taken as the
    geometric mean over the readings whose output stands clear of its tap in the direction of the
    current that it needs there. Returns the parameters and the worst error of the output, in V,
    each reading's output found again from its own node voltages."""
    fitted = {}
    for range_code in (0, 1):
        ratios = []
        unit = {**parameters, f"path{range_code}_scale": 1.0}
        for record in records:
            if record["range"] != range_code:
                continue
            selected = MUX_TAPS * range_code + MUX_TAPS - 1 - record["code"]
            tap, output = record["node"][selected], record["vref"]
            need, _ = output_need(parameters, record["node"], range_code, record["code"], vdd, record["celsius"],
                                  output)
            strength = path_strength(unit, record["node"], range_code, record["code"], vdd, record["celsius"])
            current = path_current(strength, tap, output, record["celsius"])
            if abs(output - tap) > PATH_RESOLUTION and need * current > 0:
                ratios.append(math.log(need / current))
        if len(ratios) < 8:
            raise FitError(f"path: {len(ratios)} readings of range {range_code} show the path's drop, fewer than 8")
        fitted[f"path{range_code}_scale"] = math.exp(sum(ratios) / len(ratios))
    trial = {**parameters, **fitted}
    worst = 0.0
    for record in records:
        output = output_voltage(trial, record["node"], record["range"], record["code"], vdd, record["celsius"])
        worst = max(worst, abs(output - record["vref"]))
    return fitted, worst


def fit_on(readings):
    """readings {(class, vsource, vwell, celsius): amps} of on devices with the gate at vss,
    fitted where the source lies inside ON_RANGE. Returns the parameters and the worst residual
    in ln I."""
    fitted, worst = {}, 0.0
    for name in PASS_CLASSES[:2]:
        rows, target = [], []
        for (kind, source, well, celsius), current in readings.items():
            if kind != name or not ON_RANGE[0] - 1e-9 <= source <= ON_RANGE[1] + 1e-9:
                continue
            _positive([current], f"on devices {name}")
            rows.append(on_basis(source, celsius - 25.0, well))
            target.append(math.log(current / float(saturation(ON_DRAIN, celsius))))
        if len(rows) < 2 * ON_TERMS:
            raise FitError(f"on devices: {len(rows)} readings of the {name} class")
        solution, residual = _least_squares(np.array(rows).T, target, f"on devices {name}")
        fitted.update({f"on_{name}_{k}": float(value) for k, value in enumerate(solution)})
        worst = max(worst, float(np.max(np.abs(residual))))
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
