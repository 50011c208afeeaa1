"""Fails a deck's run when any operating point converged only by ngspice's transient fallback,
which leaves high-impedance nodes wherever the time stepping happened to stop."""
import os
import sys
from pathlib import Path

FALLBACK = "transient op"


def fallbacks(log_text):
    return sum(FALLBACK in line.lower() and "started" in line.lower() for line in log_text.splitlines())


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    except KeyError:
        print("SIGNOFF_DIR is not set: run this check through signoff", file=sys.stderr)
        return 1
    if not log.is_file():
        print(f"{log} does not exist", file=sys.stderr)
        return 1
    count = fallbacks(log.read_text(errors="replace"))
    if count:
        print(f"{count} operating points converged only by the transient fallback", file=sys.stderr)
        return 1
    print("op_fallbacks = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
