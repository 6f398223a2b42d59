#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loadrange_run.py    command bench of the load range, one run a point
# ---------------------------------------------------------------------------
"""Runs one point of the load-range bench behind the corner's header and
netlist, then the activity and threshold scripts on its raw file.

A run at a corner (SIGNOFF_SEED empty) is benches/loadrange.sp, released
from power-down under 1 mA through the wake-up. A mismatch sample
(SIGNOFF_SEED set) is benches/loadrange_mismatch.sp, which starts near the
operating point, because only the mismatch rows read a sample and they
judge the two windows alone.

Usage: loadrange_run.py  (from the project's root, with signoff's SIGNOFF_*
variables set)"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bench import SUPPLY_PARAM, expand  # noqa: E402
from model.blocks import SimulationError, ngspice  # noqa: E402

CORNER_DECK = ROOT / "benches" / "loadrange.sp"
SAMPLE_DECK = ROOT / "benches" / "loadrange_mismatch.sp"
RAW = "loadrange.raw"
POSTS = ["regulation_activity.py", "threshold.py"]
# the corner run's own limit in the configuration is 150 minutes
LIMIT_SECONDS = 140 * 60


def deck_for(seed):
    """The corner deck for an empty seed, the sample deck for a sample's."""
    seed = seed.strip()
    if not seed:
        return CORNER_DECK
    if not seed.isdigit():
        raise ValueError(f"SIGNOFF_SEED is neither empty nor a sample number: {seed!r}")
    return SAMPLE_DECK


def write_run(folder, deck, header, netlist):
    """run.sp in the folder: the deck's lines behind the header and the netlist,
    with the supplies taken from the header."""
    title, body = deck.read_text().split("\n", 1)
    body = SUPPLY_PARAM.sub("", body)
    run = Path(folder) / "run.sp"
    run.write_text(f"{title}\n.include {header}\n.include {netlist}\n{expand(body)}")
    return run


def main(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    deck = deck_for(environ.get("SIGNOFF_SEED", ""))
    run = write_run(folder, deck, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
    print(f"load range: {deck.name}", flush=True)
    log = ngspice(run, limit_seconds=LIMIT_SECONDS)
    print(log, flush=True)
    # as in a deck bench, any ngspice error voids the run
    errors = [line.strip() for line in log.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise SimulationError(f"{run.name}: {errors[0]}")
    for script in POSTS:
        done = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder),
                               "--raw", RAW], capture_output=True, text=True)
        print(done.stdout, end="", flush=True)
        if done.returncode != 0:
            raise SimulationError(f"{script} exited with status {done.returncode}: "
                                  f"{done.stderr.strip()}")


if __name__ == "__main__":
    try:
        main(os.environ)
    except (SimulationError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"load range: {error}", file=sys.stderr)
        sys.exit(1)
