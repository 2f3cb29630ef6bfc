#!/usr/bin/env python3
"""Prints a deck's run time from the rusage report at the end of its run.log."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from siclo.ngspice import SimulationError, elapsed_minutes


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        minutes = elapsed_minutes(log.read_text(errors="replace"))
    except (OSError, SimulationError) as error:
        print(f"deck_minutes: {log}: {error}", file=sys.stderr)
        return 1
    # A one-thread run has its own core, so its elapsed time bounds its CPU time from above
    print(f"cpu_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
