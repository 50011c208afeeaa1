"""Block benches for the model: each block alone, driven as the macro drives it, in one ngspice
session per block. The readings are what terpico/model.py fits."""
import re

from terpico.bench import ROOT
from terpico.spice import TREE_OPTIONS, Session, SimulationError, read_table, signoff_inputs

TAPS = 128
LEVELS = 6
TEMPERATURES = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0]
CORE_VOLTAGES = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
SOURCE_SUPPLIES = [0.6, 1.2, 1.8]
STACK_CURRENTS = [3e-12 * 1.6 ** step for step in range(20)]     # 3 pA to 22 nA
STRING_CORES = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.3]     # units at 0.8 to 10 mV, as leakage bends them


def _deck(title, body, options=()):
    header, netlist, _ = signoff_inputs()
    return "\n".join([title, f".include {header}", f".include {netlist}", *options, *body, ".end", ""])


def _code_drivers(pin, bits, level_source):
    """Bit pins decoded from one code source, at vdd or 0, as the fixture drives them."""
    lines = [f"V{pin}_code {pin}_level 0 0"]
    for bit in range(bits):
        lines.append(f"B{pin}{bit} {pin}{bit} 0 v = v({level_source}) * (floor((v({pin}_level) + 0.5) / {1 << bit})"
                     f" - 2 * floor((v({pin}_level) + 0.5) / {2 << bit}))")
    return lines


def _string_nodes():
    """The string's node names and a nodeset at the exact division of the parameter vcore."""
    nodes = " ".join(f"n{k}" for k in range(TAPS))
    nodeset = " ".join(f"v(n{k})={{vcore*{TAPS - k}/{TAPS}}}" for k in range(1, TAPS))
    return nodes, f".nodeset {nodeset}"


def _top_level_match(pattern, what):
    """The first line of circuits/terpico.spice that matches, so block benches take the top
    level's own values."""
    for line in (ROOT / "circuits" / "terpico.spice").read_text().splitlines():
        match = re.match(pattern, line)
        if match:
            return match
    raise SimulationError(f"circuits/terpico.spice has no {what}")


def well_junction():
    """Area and perimeter of one string n-well junction, as the top level gives them."""
    match = _top_level_match(r"^Dwell0 \S+ \S+ (\S+) area=(\S+) pj=(\S+)", "n-well junction Dwell0")
    return match.group(1), float(match.group(2)), float(match.group(3))


MUX_CODES = "sel0 sel1 sel2 sel3 sel4 sel5 range tap"


def mux_form():
    """Whether the mux in the netlist that signoff hands the bench has its wells on rails
    ("rails") or on one well port tied to n0 ("core"), from the port list of tap_mux."""
    _, netlist, _ = signoff_inputs()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tap_mux"]:
            wells = words[4:words.index("sel0")] if "sel0" in words else None
            if wells == ["rail0", "well0", "rail1", "well1"]:
                return "rails"
            if wells == ["well"]:
                return "core"
            raise SimulationError(f"tap_mux has well ports {wells}, neither the rails' nor the core's")
    raise SimulationError(f"{netlist.name} holds no tap_mux")


def _subcircuit(name):
    """The lines of one subcircuit in the netlist that signoff hands the bench."""
    _, netlist, _ = signoff_inputs()
    lines, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    raise SimulationError(f"{netlist.name} holds no complete {name}")


PASS_CLASSES = ("short", "long", "dummy")


def mux_structure():
    """The tree as the model describes it, read from tap_mux: the parameters mux_long_taps,
    mux_long_root, mux_range_upper and mux_range_lower, and the size of each pass class. The model
    takes the pass device of SEL level l and child c as long when all its taps, c 2^(l-1) to
    (c + 1) 2^(l-1) - 1 of the whole tree, lie above mux_long_taps, or when it joins the upper
    half's root and mux_long_root is set; each RANGE device follows the law of the pass class of its
    size, and every dummy's gate sits where the select lines' high level does. A tree drawn
    otherwise fails, as does a class of mixed sizes."""
    passes, ranges, dummy_sizes, dummy_gates = {}, {}, set(), set()
    for words in _subcircuit("tap_mux"):
        match = re.fullmatch(r"X([pd])(\d+)_(\d+)", words[0], re.IGNORECASE)
        if not match:
            continue
        size = dict(word.split("=", 1) for word in words if "=" in word)
        device = (words[5], float(size["w"]), float(size["l"]))
        kind, level, child = match.group(1).lower(), int(match.group(2)), int(match.group(3))
        if kind == "d":
            dummy_sizes.add(device)
            dummy_gates.add(words[2])
        elif level > LEVELS:
            ranges[child] = device
        else:
            passes[level, child] = device
    if len(passes) != 2 * (TAPS - 2) or sorted(ranges) != [0, 1] or not dummy_sizes:
        raise SimulationError(f"tap_mux holds {len(passes)} pass devices, RANGE devices {sorted(ranges)} and "
                              f"{len(dummy_sizes)} dummy sizes, not the tree the model knows")
    lengths = sorted({length for _, _, length in passes.values()})
    if len(lengths) > 2:
        raise SimulationError(f"tap_mux pass devices come in lengths {lengths}, more than a short and a long one")
    longest = lengths[-1]
    root = [(LEVELS, 0), (LEVELS, 1)]
    reach = max([(child + 1) << (level - 1) for (level, child), device in passes.items()
                 if device[2] == longest and (level, child) not in root] + [0]) if len(lengths) == 2 else 0
    long_root = int(len(lengths) == 2 and all(passes[key][2] == longest for key in root))
    sizes = {"short": set(), "long": set(), "dummy": dummy_sizes}
    for (level, child), device in passes.items():
        long = (child + 1) << (level - 1) <= reach or (long_root and (level, child) in root)
        if long != (device[2] == longest):
            raise SimulationError(f"tap_mux pass device p{level}_{child} breaks the long-device rule of the model")
        sizes["long" if long else "short"].add(device)
    for name, found in sizes.items():
        if len(found) > 1:
            raise SimulationError(f"tap_mux {name} devices come in {len(found)} sizes")
    sizes = {name: next(iter(found)) if found else None for name, found in sizes.items()}
    laws = {}
    for child, name in ((0, "mux_range_upper"), (1, "mux_range_lower")):
        matches = [index for index, kind in enumerate(PASS_CLASSES[:2]) if sizes[kind] == ranges[child]]
        if not matches:
            raise SimulationError(f"tap_mux RANGE device p7_{child} {ranges[child]} matches no pass device's size")
        laws[name] = matches[0]
    if len(dummy_gates) != 1 or not dummy_gates <= {"vdd", "rail0"}:
        raise SimulationError(f"tap_mux dummies sit on gates {sorted(dummy_gates)}, not the select lines' high level")
    return {"mux_long_taps": reach, "mux_long_root": long_root, **laws}, sizes


def select_lines():
    """The select and RANGE lines that tap_mux's inverters drive, each with its inverter's supply
    net (a port of tap_mux)."""
    lines = []
    for words in _subcircuit("tap_mux"):
        if re.fullmatch(r"Xinv\w+p", words[0], re.IGNORECASE):
            lines.append((words[1], words[3]))
    if not lines:
        raise SimulationError("tap_mux holds no select inverters")
    return lines


def expected_level(net, range_code, sel_code):
    """The logic level, 0 or 1, that a select or RANGE line should hold at the codes."""
    match = re.fullmatch(r"sel([bt])(\d)", net)
    if match:
        bit = (sel_code >> int(match.group(2))) & 1
        return bit if match.group(1) == "t" else 1 - bit
    if net in ("rangeb", "ranget"):
        return range_code if net == "ranget" else 1 - range_code
    raise SimulationError(f"tap_mux line {net} is none the model knows")


def wrong_lines(values, lines, range_code, sel_code):
    """For each point of a sweep, the select and RANGE lines that stand on the wrong side of half
    their supply. At ff, 0 to 10 C and a low core the tree's DC equations also hold in a state
    whose rail0 is too low for the inverters' high level; both RANGE devices then conduct and the
    output falls far below its tap."""
    points = len(values["vref"])
    wrong = [[] for _ in range(points)]
    for net, _ in lines:
        high = expected_level(net, range_code, sel_code)
        for index, (level, supply) in enumerate(zip(values[f"line_{net}"], values[f"supply_{net}"])):
            if (level > supply / 2) != bool(high):
                wrong[index].append(f"{net} at {level:.3f} V against {supply:.3f} V")
    return wrong


# PASS DEVICES
DEVICE_SOURCES = [0.05 + 0.05 * step for step in range(11)]       # V, source with the gate at 0.6 V
DEVICE_DRAINS = [0.005, 0.02, 0.06, 0.15, 0.3]                      # V, source minus drain
DEVICE_WELLS = [0.0, 0.12, 0.25]                                    # V, well minus source
DEVICE_GATE = 0.6


def pass_devices(sizes):
    """Channel current of one off device of each class at a gate of 0.6 V, its junctions shrunk
    to nothing: {(class, vsource, vdrain, vwell, celsius): amps} with vdrain and vwell taken from
    the source. Junction areas of exactly zero are avoided, since the kit's model then passes a
    constant 10 fA from the well into the drain."""
    classes = [name for name in PASS_CLASSES if sizes.get(name)]
    body = [f"Vgate gate 0 {DEVICE_GATE}", "Vsource source 0 0.3", "Vwell well source 0"]
    for name in classes:
        model, width, length = sizes[name]
        body += [f"Vdrain_{name} source drain_{name} 0.02",
                 f"X{name} drain_{name} gate source well {model} w={width:g} l={length:g} ad=1e-6 as=1e-6 pd=1e-6 ps=1e-6"]
    session = Session(_deck("model: mux pass devices", body), signoff_inputs()[2], "block_pass")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        for well in DEVICE_WELLS:
            session.alter("vwell", well)
            for drain in DEVICE_DRAINS:
                for name in classes:
                    session.alter(f"vdrain_{name}", drain)
                sweep = session.sweep("vsource", DEVICE_SOURCES[0], DEVICE_SOURCES[-1],
                                      DEVICE_SOURCES[1] - DEVICE_SOURCES[0],
                                      {name: f"-i(vdrain_{name})" for name in classes})
                for name in classes:
                    for source, current in zip(DEVICE_SOURCES, sweep[name]):
                        readings[name, round(source, 4), drain, well, celsius] = current
    session.close()
    return readings


def _top_level_line(name, nodes, what):
    """The top level's line of a named element on the given nodes, with vss as the deck's 0."""
    pattern = rf"^{name} {nodes} (.+?)(\s+\$.*)?$"
    match = _top_level_match(pattern, what)
    return f"{name} {nodes.replace('vss', '0')} {match.group(1)}"


def mux_wells(form):
    """The mux instance and its well elements as the top level sizes them. The core form draws
    the wells' current from n0 through the sense source vwell_feed."""
    nodes = " ".join(f"n{k}" for k in range(TAPS))
    if form == "rails":
        return [f"Xmux vdd 0 rail0 well0 rail1 well1 {MUX_CODES} {nodes} tap_mux",
                _top_level_line("Rwell0", "rail0 well0", "rail0 well resistor Rwell0"),
                _top_level_line("Rwell1", "rail1 well1", "rail1 well resistor Rwell1"),
                _top_level_line("Dwell_rail0", "vss well0", "rail0 well junction Dwell_rail0"),
                _top_level_line("Dwell_rail1", "vss well1", "rail1 well junction Dwell_rail1")]
    resistor = _top_level_line("Rmuxwell", "muxwell n0", "mux well resistor Rmuxwell")
    return [f"Xmux vdd 0 muxwell {MUX_CODES} {nodes} tap_mux",
            "Vwell_feed n0 muxfeed 0",
            resistor.replace(" muxwell n0 ", " muxwell muxfeed "),
            _top_level_line("Dmuxwell", "vss muxwell", "mux well junction Dmuxwell")]


# SOURCE
def source(vdd_list=SOURCE_SUPPLIES):
    """Current out of the source into a forced core node: {(vdd, vcore, celsius): [CTRL 0, CTRL 31]}."""
    body = ["Vsupply vdd 0 0.6", "Vcore core 0 0.4",
            *_code_drivers("ctrl", 5, "vdd"),
            "Xsource vdd core ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 0 current_source"]
    session = Session(_deck("model: current source", body), signoff_inputs()[2], "block_source")
    readings = {}
    for vdd in vdd_list:
        session.alter("vsupply", vdd)
        for celsius in TEMPERATURES:
            session.temperature(celsius)
            for vcore in CORE_VOLTAGES:
                session.alter("vcore", vcore)
                sweep = session.sweep("vctrl_code", 0, 31, 31, {"current": "i(vcore)"})
                readings[vdd, vcore, celsius] = sweep["current"]
    session.close()
    return readings


# STACK
def stack():
    """Core voltage of the two diodes at a forced current: {(current, celsius): volts}."""
    body = ["Iforce 0 core 1e-10", "Xstack core mid 0 diode_stack"]
    session = Session(_deck("model: diode stack", body), signoff_inputs()[2], "block_stack")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        for current in STACK_CURRENTS:
            session.alter("iforce", current)
            readings[current, celsius] = session.op({"vcore": "v(core)"})["vcore"]
    session.close()
    return readings


# STRING
def string():
    """Current into the top and out of the bottom of the drawn string, without its n-wells:
    {(vcore, celsius): (top, bottom)}."""
    nodes, nodeset = _string_nodes()
    body = [".param vcore=0.4", "Vtop n0 0 {vcore}", "Vbottom bottom 0 0", nodeset,
            f"Xstring {nodes} bottom tap_string"]
    session = Session(_deck("model: tap string", body), signoff_inputs()[2], "block_string")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        for vcore in STRING_CORES:
            session.alter("vtop", vcore)
            values = session.op({"top": "-i(vtop)", "bottom": "i(vbottom)"})
            readings[vcore, celsius] = (values["top"], values["bottom"])
    session.close()
    return readings


# N-WELL
def nwell():
    """Reverse current of one string n-well junction: {(volts, celsius): amps}."""
    model, area, perimeter = well_junction()
    body = ["Vwell well 0 0.1", f"Dwell 0 well {model} area={area} pj={perimeter}"]
    session = Session(_deck("model: n-well junction", body), signoff_inputs()[2], "block_nwell")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        sweep = session.sweep("vwell", 0.0, 0.6, 0.02, {"current": "-i(vwell)"})
        for index, current in enumerate(sweep["current"]):
            readings[round(0.02 * index, 4), celsius] = current
    session.close()
    return readings


# ON PATH
ON_SOURCES = [0.02 + 0.02 * step for step in range(25)]          # V, source with the gate at vss
ON_DRAIN = 0.15                                                   # V, source minus drain, clear of 3 VT
ON_WELLS = [0.0, 0.1, 0.2, 0.3, 0.45]                             # V, well minus source


def on_devices(sizes):
    """Forward current of one on pass device of the short and the long class, gate at vss and
    drain well below the source, its junctions shrunk to nothing: {(class, vsource, vwell,
    celsius): amps}. A chain of such devices carries the selected tap to the mux output."""
    classes = [name for name in PASS_CLASSES[:2] if sizes.get(name)]
    body = ["Vsource source 0 0.3", "Vwell well source 0"]
    for name in classes:
        model, width, length = sizes[name]
        body += [f"Vdrain_{name} source drain_{name} {ON_DRAIN}",
                 f"X{name} drain_{name} 0 source well {model} w={width:g} l={length:g} ad=1e-6 as=1e-6 pd=1e-6 ps=1e-6"]
    session = Session(_deck("model: on pass devices", body), signoff_inputs()[2], "block_on")
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        for well in ON_WELLS:
            session.alter("vwell", well)
            sweep = session.sweep("vsource", ON_SOURCES[0], ON_SOURCES[-1], ON_SOURCES[1] - ON_SOURCES[0],
                                  {name: f"-i(vdrain_{name})" for name in classes})
            for name in classes:
                for source, current in zip(ON_SOURCES, sweep[name]):
                    readings[name, round(source, 4), well, celsius] = current
    session.close()
    return readings


# PASS JUNCTIONS
JUNCTION_BIASES = (0.0, 0.6, 0.02)                # V, well above the diffusions


def junction(sizes):
    """Reverse current from a well into the two diffusions of one short pass device, each shared
    with its neighbour as in the tree: {(volts, celsius): amps}. The current is read where it
    leaves the diffusions, since the well's own source sums the model's body network and reads
    tens of aA of noise."""
    model, width, length = sizes["short"]
    shared = 0.28 * width / 2
    body = ["Vwell well 0 0.1", "Vdiffusion diffusion 0 0",
            f"Xjunction diffusion well diffusion well {model} w={width:g} l={length:g} ad={shared:g} as={shared:g} "
            f"pd={width + 0.28:g} ps={width + 0.28:g}"]
    session = Session(_deck("model: pass junction", body), signoff_inputs()[2], "block_junction")
    start, stop, step = JUNCTION_BIASES
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        sweep = session.sweep("vwell", start, stop, step, {"current": "i(vdiffusion)"})
        for index, current in enumerate(sweep["current"]):
            readings[round(start + index * step, 4), celsius] = current
    session.close()
    return readings


# OUTPUT NODE
OUTPUT_VOLTS = (0.01, 0.55, 0.02)                  # V, the mux output forced from 10 to 550 mV
HOLD = "v(xassist.hold)"


def output_lines(form):
    """What hangs on the mux output in the top level: the start-up assist and, behind its switch,
    vref with its loads."""
    lines = ["Xassist tap vref vdd 0 startup_assist",
             _top_level_line("Dwell_assist", "vss vref", "assist well junction Dwell_assist"),
             "Xbuffer vref vbuf 0 0 0 0 readout_buffer",
             "XCout0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3",
             "XCout1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3"]
    if form == "rails":
        lines.append(_top_level_line("Dwell_range1", "vss tap", "lower RANGE well junction Dwell_range1"))
    return lines


def output(form, vdd=0.6):
    """Current that the output network draws from a forced mux output: {(volts, celsius): amps}.
    The assist must sit released, since its DC equations also hold in the pulse state."""
    body = [f"Vsupply vdd 0 {vdd}", "Vtap tap 0 0.1", *output_lines(form)]
    session = Session(_deck("model: output node", body), signoff_inputs()[2], "block_output")
    start, stop, step = OUTPUT_VOLTS
    readings = {}
    for celsius in TEMPERATURES:
        session.temperature(celsius)
        sweep = session.sweep("vtap", start, stop, step, {"current": "-i(vtap)", "hold": HOLD})
        if max(sweep["hold"]) > vdd / 2:
            raise SimulationError(f"the start-up assist sat in its pulse state on the output bench at {celsius} C")
        for index, current in enumerate(sweep["current"]):
            readings[round(start + index * step, 4), celsius] = current
    session.close()
    return readings


# DIVIDER
# Range 1 is read inside its trim window only, since the output below SEL 24 is not specified.
DIVIDER_CODES = {0: [0, 32, 63], 1: [24, 40, 63]}
DIVIDER_CORES = [0.26, 0.33, 0.40, 0.47]


def selected_tap(range_code, sel_code):
    return 64 * range_code + 63 - sel_code


def _sweep_columns(session, variable, start, stop, step, probes):
    """As Session.sweep_table, with the expressions handed to wrdata as they stand: a let for each
    of several hundred probes cost some 5 s a sweep at the slow corner."""
    points = int(round((stop - start) / step)) + 1
    table = session.folder / "divider_table.txt"
    table.unlink(missing_ok=True)
    expressions = list(probes.values())
    if any(" " in expression or expression.startswith("-") for expression in expressions):
        raise SimulationError("a divider probe holds a space or a leading minus, which would merge or split columns")
    output = session.command(["destroy all", f"dc {variable} {start:g} {stop:g} {step:g}",
                              "set wr_singlescale", "set wr_vecnames", f"wrdata {table} " + " ".join(expressions)])
    session.check(output, f"sweep of {variable}")
    return read_table(table, list(probes), points)


def divider(vdd=0.6, cores=DIVIDER_CORES, codes=DIVIDER_CODES):
    """The string with its n-well junctions, the mux with its wells and what hangs on its output,
    hung from a forced core node. Returns the mux form, one record a point (range, code, vcore,
    celsius, vref, the core source's current (core), the wells' feed from n0 (feed) or the two
    rails, and node, the 128 string node voltages) and the points left out."""
    model, area, perimeter = well_junction()
    form = mux_form()
    nodes, nodeset = _string_nodes()
    body = [f"Vsupply vdd 0 {vdd}", ".param vcore=0.4", "Vcore n0 0 {vcore}", nodeset,
            f"Xstring {nodes} 0 tap_string"]
    body += [f"Dwell{k} 0 n{k} {model} area={area} pj={perimeter}" for k in range(TAPS)]
    body += [*_code_drivers("sel", 6, "vdd"), "Vrange range 0 0", *mux_wells(form), *output_lines(form)]
    wells = {"feed": "i(vwell_feed)"} if form == "core" else {"rail0": "v(rail0)", "rail1": "v(rail1)"}
    # wrdata reads a leading minus as a subtraction from the column before it
    lines = select_lines()
    probes = {"vref": "v(vref)", "source": "i(vcore)", **wells, **{f"node{k}": f"v(n{k})" for k in range(TAPS)},
              **{f"line_{net}": f"v(xmux.{net})" for net, _ in lines},
              **{f"supply_{net}": f"v({supply})" for net, supply in lines}}
    session = Session(_deck("model: divider", body, TREE_OPTIONS), signoff_inputs()[2], "block_divider")
    # Each code is swept down from the warmest point, so every point starts from its neighbour's
    # solution and none from a cold start at 0 C. A point whose tree has fallen into the second
    # state (see wrong_lines) is left out and listed; it lies below the cores that the macro
    # reaches at that temperature.
    records, latched = [], []
    for range_code, range_codes in codes.items():
        session.alter("vrange", vdd * range_code)
        for code in range_codes:
            session.alter("vsel_code", code)
            for vcore in cores:
                session.alter("vcore", vcore)
                sweep = _sweep_columns(session, "temp", TEMPERATURES[-1], TEMPERATURES[0],
                                       TEMPERATURES[0] - TEMPERATURES[1], probes)
                wrong = wrong_lines(sweep, lines, range_code, code)
                for index, celsius in enumerate(reversed(TEMPERATURES)):
                    if wrong[index]:
                        latched.append(f"range {range_code}, SEL {code}, {vcore:g} V, {celsius:g} C: {wrong[index][0]}")
                        continue
                    records.append({"range": range_code, "code": code, "vcore": vcore, "celsius": celsius,
                                    **{name: sweep[name][index] for name in ("vref", *wells)},
                                    "core": -sweep["source"][index],
                                    "node": [sweep[f"node{k}"][index] for k in range(TAPS)]})
    session.close()
    if len(latched) > len(records) / 4:
        raise SimulationError(f"the divider's tree left its logic state at {len(latched)} points, first {latched[0]}")
    return form, records, latched
