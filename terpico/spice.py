"""One ngspice process held open for a whole search, so a mismatch part keeps its draw."""
import math
import os
import re
import resource
import subprocess
import threading
from pathlib import Path

SENTINEL = 1e30
# Gmin and source stepping may fail on the way to a solution that the next aid then finds,
# so only the end of that chain counts: an abort, or the transient fallback.
FAILURE_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"ignored|not a valid|unknown subckt|could not find|undefined", re.IGNORECASE),
)
# SOLVER AIDS
# In the kit's HSPICE mode ngspice solves every point of a DC sweep from a cold start, and a cold
# Newton never settles the 128-tap tree, so every point ended in gmin stepping. An event-driven
# instance on a node of its own sends the sweep down XSPICE's path, where each point starts from
# the last one's solution and only falls back to a cold start when that fails. The pull-up touches
# no analog node. A cold start goes straight to gmin stepping, because the end state of the failed
# plain Newton biased the stepped answer by up to 0.15 mV at ss.
TREE_OPTIONS = [".option noopiter gminfactor=3", "asolver solver_node solver_pull", ".model solver_pull d_pullup"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\n"
READ = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(RuntimeError):
    pass


def printed_values(output):
    """{name: value} from the lines that `print` wrote; a name printed twice is an error."""
    values = {}
    for line in output:
        match = READ.match(line.strip())
        if match:
            if match.group(1) in values:
                raise SimulationError(f"{match.group(1)} was read twice")
            values[match.group(1)] = float(match.group(2))
    return values


def usable(value):
    """A read that holds a finite number and not the sentinel that every read starts from."""
    return value is not None and math.isfinite(value) and abs(value) < SENTINEL / 10


def read_table(path, names, points):
    """{name: [values]} from a table that wrdata wrote with wr_singlescale and wr_vecnames: a
    header, then the scale and one column a name. Anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    if not rows or len(rows[0]) != len(names) + 1:
        raise SimulationError(f"{path.name} has no header of {len(names) + 1} columns")
    body = rows[1:]
    if len(body) != points or any(len(row) != len(names) + 1 for row in body):
        raise SimulationError(f"{path.name} holds {len(body)} rows, not {points} of {len(names) + 1} columns")
    result = {}
    for column, name in enumerate(names, start=1):
        series = []
        for index, row in enumerate(body):
            try:
                value = float(row[column])
            except ValueError:
                raise SimulationError(f"{name} at point {index} of {path.name} is not a number: {row[column]}") from None
            if not usable(value):
                raise SimulationError(f"{name} at point {index} of {path.name} was not read")
            series.append(value)
        result[name] = series
    return result


def signoff_inputs():
    """The header and cell netlist that signoff hands a command bench, and its run folder."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def corner_value(name):
    try:
        return float(os.environ[f"SIGNOFF_{name}"])
    except KeyError:
        raise SimulationError(f"SIGNOFF_{name} is not set") from None


class Session:
    """ngspice in pipe mode. Every read starts from a sentinel and every command batch is
    checked for errors and convergence fallbacks, so a failed point can never pass as an old one."""

    def __init__(self, deck, folder, name="session", init=()):
        self.folder = Path(folder).resolve()     # ngspice runs inside it, so the deck path must not be relative
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.batches = 0
        # ngspice reads .spiceinit from its working folder before the deck, which is the only
        # place where the thread count and the kit's compatibility mode take effect.
        (self.folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in init))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.check(self.command(["echo loaded"]), "loading the deck")

    def command(self, lines):
        self.batches += 1
        mark = f"MARK {self.batches}"
        # A long batch is written from its own thread, because ngspice answers while it reads
        # and both pipes would otherwise fill and wait on each other.
        text = "\n".join(lines + [f"echo {mark}"]) + "\n"
        writer = threading.Thread(target=self._write, args=(text,), daemon=True)
        writer.start()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended during: {'; '.join(lines)}")
            self.log.write(line)
            if line.strip() == mark:
                writer.join()
                return output
            output.append(line.rstrip())

    def cpu_seconds(self):
        """CPU time that the running ngspice has used so far, from /proc (a live child is not yet
        in the children's resource usage)."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def _write(self, text):
        self.process.stdin.write(text)
        self.process.stdin.flush()

    @staticmethod
    def check(output, what):
        for line in output:
            text = line.split("->", 1)[-1] if line.startswith("ngspice") else line
            for pattern in FAILURE_PATTERNS:
                if pattern.search(text):
                    raise SimulationError(f"{what}: {line.strip()}")

    def alter(self, source, value):
        self.check(self.command([f"alter {source} dc = {value:.9g}"]), f"alter {source}")

    def temperature(self, celsius):
        self.check(self.command([f"option temp = {celsius:g}"]), f"temperature {celsius}")

    def op(self, probes):
        """Runs an operating point and returns {name: value} for probes given as {name: expression}."""
        lines = ["destroy all"] + [f"let {name} = {SENTINEL:g}" for name in probes] + ["op"]
        for name, expression in probes.items():
            lines += [f"let {name} = {expression}", f"print {name}"]
        output = self.command(lines)
        self.check(output, "operating point")
        if not any(line.strip() == "No. of Data Rows : 1" for line in output):
            raise SimulationError("operating point returned no data row")
        values = printed_values(output)
        for name in probes:
            if not usable(values.get(name)):
                raise SimulationError(f"{name} ({probes[name]}) was not read")
        return {name: values[name] for name in probes}

    def op_free_read(self, expression):
        """Reads an instance parameter, which needs no analysis."""
        output = self.command([f"let parameter = {SENTINEL:g}", f"let parameter = {expression}", "print parameter"])
        self.check(output, f"reading {expression}")
        value = printed_values(output).get("parameter")
        if not usable(value):
            raise SimulationError(f"{expression} was not read")
        return value

    def sweep_temperature(self, start, stop, step, probes):
        return self.sweep("temp", start, stop, step, probes)

    def sweep(self, variable, start, stop, step, probes):
        """A DC sweep of a source or of temperature, where each point starts from the last one's
        solution. Returns {name: [values]} and fails unless every probe holds every point."""
        points = int(round((stop - start) / step)) + 1
        reads = [(name, expression, index) for name, expression in probes.items() for index in range(points)]
        lines = ["destroy all"] + [f"let {name}_{index} = {SENTINEL:g}" for name, _, index in reads]
        first = next(iter(probes.values()))
        lines += [f"dc {variable} {start:g} {stop:g} {step:g}", f"let points = length({first})", "print points"]
        for name, expression, index in reads:
            lines += [f"let {name}_{index} = ({expression})[{index}]", f"print {name}_{index}"]
        output = self.command(lines)
        self.check(output, f"sweep of {variable}")
        values = printed_values(output)
        if values.get("points") != points:
            raise SimulationError(f"the sweep of {variable} returned {values.get('points')} points, not {points}")
        result = {}
        for name in probes:
            series = [values.get(f"{name}_{index}") for index in range(points)]
            for index, value in enumerate(series):
                if not usable(value):
                    raise SimulationError(f"{name} at point {index} of the sweep was not read")
            result[name] = series
        return result

    def sweep_table(self, variable, start, stop, step, probes):
        """As sweep, for many probes: ngspice writes the columns to a file, because printing
        thousands of vector elements one by one slows the session down quadratically."""
        points = int(round((stop - start) / step)) + 1
        table = self.folder / "sweep_table.txt"
        table.unlink(missing_ok=True)
        names = list(probes)
        lines = ["destroy all", f"dc {variable} {start:g} {stop:g} {step:g}",
                 "set wr_singlescale", "set wr_vecnames"]
        lines += [f"let column{index} = {probes[name]}" for index, name in enumerate(names)]
        lines.append(f"wrdata {table} " + " ".join(f"column{index}" for index in range(len(names))))
        output = self.command(lines)
        self.check(output, f"sweep of {variable}")
        return read_table(table, names, points)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()
        if self.process.returncode not in (0, None):
            raise SimulationError(f"ngspice exited with {self.process.returncode}")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
