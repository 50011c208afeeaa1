"""The whole macro on its pins, held in one ngspice session, for the command benches."""
import sys
from pathlib import Path

from terpico.spice import TREE_OPTIONS, Session, SimulationError, corner_value, signoff_inputs

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"
BITS = {"ctrl": 5, "sel": 6, "range": 1}
HOLD = "v(xdut.xassist.hold)"
# A starting guess for the mux rails. Without it every cold operating point's gmin stepping
# pulls n0 and with it rail0 towards 0 V, every gate of the tree turns on, and a read took four
# times the iterations (doc/notes/operating-point.md). The guess is released after the first
# iterations, so it moves no answer.
RAIL_NODESET = [".nodeset v(xdut.rail0)={min(vdd, 0.6)} v(xdut.well0)={min(vdd, 0.6)} "
                "v(xdut.rail1)=0.3 v(xdut.well1)=0.3"]


def deck(ctrl_code, sel_code, trim, range_code=0):
    header, netlist, _ = signoff_inputs()
    fixture = FIXTURE.read_text().replace(".include circuits/terpico.spice",
                                          f".include {ROOT / 'circuits' / 'terpico.spice'}")
    return "\n".join([
        "* Terpico command bench",
        f".include {header}",
        f".include {netlist}",
        *TREE_OPTIONS,
        *RAIL_NODESET,
        f".param ctrl_code={ctrl_code} sel_code={sel_code} range_code={range_code} trim={trim}",
        "Vsupply vdd 0 {vdd}",
        fixture,
        ".end",
        ""])


PINS = "vdd 0 vref vbuf ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 sel0 sel1 sel2 sel3 sel4 sel5 range trim_en ibias vdd_trim"


def model_card(parameters, name):
    """An ngspice .model line for the compiled Verilog-A module."""
    values = " ".join(f"{key}={value:.12g}" for key, value in sorted(parameters.items()))
    return f".model {name} terpico {values}"


class Macro:
    """Terpico in one session: codes are set by altering the pin sources, never by parameters,
    because the part must keep its mismatch draw for the whole search."""

    def __init__(self, name, ctrl_code=16, sel_code=32, trim=0, range_code=0):
        _, _, folder = signoff_inputs()
        self.vdd = corner_value("VDD")
        self.vtrim = corner_value("VTRIM")
        self.session = Session(deck(ctrl_code, sel_code, trim, range_code), folder, name)

    def set_code(self, pin, code):
        if not 0 <= code < 1 << BITS[pin]:
            raise ValueError(f"{pin} code {code} out of range")
        self.session.alter(f"v{pin}_code", code)

    def released(self, values):
        """Drops the assist's hold from the readings and fails where it was not released. The DC
        equations also have a solution with the assist in its pulse state, which a cold start
        can reach."""
        hold = values.pop("assist_hold")
        for level in hold if isinstance(hold, list) else [hold]:
            if level > self.vdd / 2:
                raise SimulationError(f"the start-up assist was found in its pulse state (hold at {level:.3f} V)")
        return values

    def sweep_code(self, pin, celsius, probes):
        """Every code of a pin at one temperature, each point continued from the one before."""
        self.session.temperature(celsius)
        return self.released(self.session.sweep(f"v{pin}_code", 0, (1 << BITS[pin]) - 1, 1,
                                                {**probes, "assist_hold": HOLD}))

    def sweep_temperature(self, start, stop, step, probes):
        """A temperature sweep at the present codes, each point continued from the one before."""
        return self.released(self.session.sweep_temperature(start, stop, step, {**probes, "assist_hold": HOLD}))

    def tester(self, on):
        level = self.vtrim if on else 0.0
        self.session.alter("vtrim", level)
        self.session.alter("vtrim_en", level)
        self.session.alter("ibias", 1e-6 if on else 0.0)

    def read(self, celsius, probes):
        self.session.temperature(celsius)
        return self.released(self.session.op({**probes, "assist_hold": HOLD}))

    def close(self):
        self.session.close()


def run(main, name, failures=(SimulationError,)):
    """Runs a bench's main and turns a failed simulation into a message and a non-zero exit."""
    try:
        sys.exit(main())
    except failures as failure:
        print(f"{name} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
