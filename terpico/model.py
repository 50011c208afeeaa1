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


def unit_current(p, volts, celsius):
    """One string unit at a few mV, a diode-connected subthreshold pMOS with its body on its source."""
    t = float(celsius) - 25.0
    vt = float(thermal_voltage(celsius))
    log_saturation = p["str_ln_is25"] + p["str_t1"] * t + p["str_t2"] * t ** 2
    return math.exp(log_saturation + p["str_inv_n"] * volts / vt) * float(saturation(volts, celsius))


def unit_conductance(p, volts, celsius):
    """dI/dV of one unit, from the same law."""
    t = float(celsius) - 25.0
    vt = float(thermal_voltage(celsius))
    scale = math.exp(p["str_ln_is25"] + p["str_t1"] * t + p["str_t2"] * t ** 2 + p["str_inv_n"] * volts / vt)
    return scale / vt * (p["str_inv_n"] * float(saturation(volts, celsius)) + math.exp(-volts / vt))


def signed_law(p, prefix, celsius):
    """A leakage with its sign, growing with temperature: a25 exp(t1 t + t2 t^2)."""
    t = float(celsius) - 25.0
    return p[f"{prefix}25"] * math.exp(p[f"{prefix}_t1"] * t + p[f"{prefix}_t2"] * t ** 2)


def well_leakage(p, volts, celsius):
    """Reverse current of one string n-well to the substrate."""
    t = float(celsius) - 25.0
    return math.exp(p["well_ln_is25"] + p["well_t1"] * t + p["well_t2"] * t ** 2) * float(saturation(volts, celsius))


def matched_levels(tap, selected):
    """Inner mux nodes that the code routes onto a tap: the levels whose low address bits the
    tap shares with the selected tap (six on the selected tap itself)."""
    levels = 0
    while levels < LEVELS and (tap - selected) % (2 << levels) == 0:
        levels += 1
    return levels


def node_leakage(p, tap, selected, vdd, volts, celsius):
    """Current drawn out of one string node: its n-well to the substrate, and at the 64 upper
    taps the mux, whose p+ junctions in the vdd well push current in at the tap and at every
    inner node routed onto it. The selected tap also carries the output node."""
    drawn = well_leakage(p, volts, celsius)
    if tap < MUX_TAPS:
        inward = signed_law(p, "mux_tap", celsius) + matched_levels(tap, selected) * signed_law(p, "mux_level", celsius)
        drawn -= inward * float(saturation(vdd - volts, celsius))
        if tap == selected:
            drawn += signed_law(p, "out_a", celsius) + signed_law(p, "out_b", celsius) * (volts - CORE_REFERENCE)
    return drawn


def divider(p, vcore, selected, vdd, celsius):
    """Selected tap voltage. The identical units divide the core exactly, and the leakage at each
    node bends the division by the chain's response to a current there, taken with the unit's
    incremental conductance."""
    incremental = unit_conductance(p, vcore / TAPS, celsius)
    bend = 0.0
    for node in range(TAPS):
        ideal = vcore * (TAPS - node) / TAPS
        leak = node_leakage(p, node, selected, vdd, ideal, celsius)
        bend += leak * min(node, selected) * (TAPS - max(node, selected)) / TAPS
    return vcore * (TAPS - selected) / TAPS - bend / incremental


# FITS
def _least_squares(columns, target, what):
    matrix = np.column_stack(columns)
    target = np.asarray(target, dtype=float)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise FitError(f"{what}: a reading is not a finite number")
    if matrix.shape[0] < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError(f"{what}: too few independent readings for {matrix.shape[1]} parameters")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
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
    """readings {(vdd, vcore, celsius): [current out of the source at CTRL 0..31]}. Each set is a
    straight line in CTRL whose slope is one unit's current; the surface is fitted at 0.6 V and
    the supply terms to the other supplies."""
    units = {}
    for (vdd, vcore, celsius), currents in readings.items():
        currents = _positive(currents, "source")
        if len(currents) != 32:
            raise FitError(f"source: {len(currents)} codes at {vdd} V, {vcore} V, {celsius} C, not 32")
        slope, intercept = np.polyfit(np.arange(32), currents, 1)
        if slope <= 0 or not 0.5 < intercept / slope / BASE_UNITS < 2.0:
            raise FitError(f"source: {intercept / slope:.3g} units at CTRL 0 at {vdd} V, {vcore} V, {celsius} C, "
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
    """readings {(vcore, celsius): (top, bottom)}: the unit's law from the current at the top."""
    rows, target = [], []
    for (vcore, celsius), (top, _) in readings.items():
        _positive([top], "string")
        volts = vcore / TAPS
        t = celsius - 25.0
        rows.append([1.0, t, t ** 2, volts / float(thermal_voltage(celsius))])
        target.append(math.log(top / float(saturation(volts, celsius))))
    solution, residual = _least_squares(np.array(rows).T, target, "string")
    names = ["str_ln_is25", "str_t1", "str_t2", "str_inv_n"]
    return {name: float(value) for name, value in zip(names, solution)}, float(np.max(np.abs(residual)))


def fit_well(readings):
    """readings {(volts, celsius): reverse current of one n-well}. ln Is(T) is a quadratic in t;
    biases under 3 VT are left out, where gmin and the junction's curvature dominate."""
    rows, target = [], []
    for (volts, celsius), current in readings.items():
        if volts < 3 * float(thermal_voltage(celsius)):
            continue
        _positive([current], "n-well")
        t = celsius - 25.0
        rows.append([1.0, t, t ** 2])
        target.append(math.log(current / float(saturation(volts, celsius))))
    solution, residual = _least_squares(np.array(rows).T, target, "n-well")
    names = ["well_ln_is25", "well_t1", "well_t2"]
    return {name: float(value) for name, value in zip(names, solution)}, float(np.max(np.abs(residual)))


LEAK_LAWS = ("mux_tap", "mux_level", "out_a", "out_b")


def divider_columns_at(readings, codes, parameters, vdd, celsius):
    """Rows of the linear problem at one temperature, from readings {vcore: [vref at each code]}.
    With the unit's law and the n-well's known, each reading's bend from the exact division is
    linear in the four mux leakages."""
    rows, target = [], []
    for vcore, volts in readings.items():
        if len(volts) != len(codes):
            raise FitError(f"divider: {len(volts)} readings at {vcore} V, {celsius} C, not {len(codes)}")
        incremental = unit_conductance(parameters, vcore / TAPS, celsius)
        for code, reading in zip(codes, volts):
            if not math.isfinite(reading):
                raise FitError("divider: a reading is not a finite number")
            selected = MUX_TAPS - 1 - code
            columns = np.zeros(len(LEAK_LAWS))
            known = 0.0
            for node in range(TAPS):
                ideal = vcore * (TAPS - node) / TAPS
                response = min(node, selected) * (TAPS - max(node, selected)) / TAPS / incremental
                known += well_leakage(parameters, ideal, celsius) * response
                if node < MUX_TAPS:
                    bias = float(saturation(vdd - ideal, celsius))
                    columns[0] += bias * response
                    columns[1] += matched_levels(node, selected) * bias * response
                    if node == selected:
                        columns[2] -= response
                        columns[3] -= (ideal - CORE_REFERENCE) * response
            rows.append(columns)
            target.append(reading - vcore * (TAPS - selected) / TAPS + known)
    return np.array(rows), np.array(target)


ACTIVATION_GRID = [0.02 + 0.002 * step for step in range(100)]          # 1/K
CURVATURE_GRID = [-1e-3 + 5e-5 * step for step in range(41)]            # 1/K^2


def fit_divider(readings, codes, parameters, vdd):
    """readings {(vcore, celsius): [vref at each SEL code]} of the string, its n-wells and the mux
    hung from a forced core. The four mux leakages share one temperature law, exp(t1 t + t2 t^2),
    because they are all junction and subthreshold currents of the same devices; fitted one
    temperature at a time they trade against each other. The law is found on a grid and the four
    amplitudes by least squares over every reading. Returns the parameters and the worst reading
    left unexplained, in V."""
    temperatures = sorted({celsius for _, celsius in readings})
    if len(temperatures) < 3:
        raise FitError(f"divider: readings at {len(temperatures)} temperatures, fewer than 3")
    problems = []
    for celsius in temperatures:
        at = {vcore: volts for (vcore, when), volts in readings.items() if when == celsius}
        problems.append((celsius - 25.0, *divider_columns_at(at, codes, parameters, vdd, celsius)))
    target = np.concatenate([rows_target for _, _, rows_target in problems])

    def solve(activation, curvature):
        matrix = np.vstack([rows * math.exp(activation * t + curvature * t * t) for t, rows, _ in problems])
        solution, residual = _least_squares(matrix.T, target, "divider")
        return float(np.sum(residual ** 2)), solution, residual

    best = min(((solve(a, c), a, c) for a in ACTIVATION_GRID for c in CURVATURE_GRID), key=lambda item: item[0][0])
    (_, solution, residual), activation, curvature = best
    fitted = {}
    for name, amplitude in zip(LEAK_LAWS, solution):
        fitted.update({f"{name}25": float(amplitude), f"{name}_t1": activation, f"{name}_t2": curvature})
    return fitted, float(np.max(np.abs(residual)))
