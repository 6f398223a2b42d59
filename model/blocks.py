# ---------------------------------------------------------------------------
# blocks.py    block runs of the model through the sign-off netlist
# ---------------------------------------------------------------------------
import json
import math
import re
import subprocess
from pathlib import Path

from model.hake_model import BLOCK_FIGURES

ROOT  = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)")
STOPPED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|no simulations run")
STOP_TIME = re.compile(rf"(?i)timestep too small; time = ({NUMBER})")

# figures each deck must print
DECK_FIGURES = {
    "switches":   [name for name in BLOCK_FIGURES if name.startswith("r_")],
    "gates":      [name for name in BLOCK_FIGURES if name.startswith(("q_vin", "q_vdd", "q_ret"))],
    "nodes":      ["c_fly_pf", "c_bot_pf", "c_top_pf", "c_out_pf"],
    "control":    ["i_vdd_clock_ua", "q_strobe_pc", "i_vin_static_ua", "i_divider_ua"],
    "comparator": ["offset_mv", "hysteresis_mv"],
    "noise":      ["noise_input_uv", "noise_vout_uv"],
}

# each divider and reference-filter rppd as the .noise summary names it
RESISTOR_NOISE = re.compile(rf"(?m)^onoise_total_n\.xdiv\.(xr\w+)\.nr1\s*=\s*({NUMBER})\s*$")
DIVIDER_RESISTORS = {"xrtop", "xrbot1", "xrbot2", "xrbot3", "xrref1", "xrref2", "xrref3", "xrref4"}
NOISE_SHARE = re.compile(rf"(?m)^onoise_total_[^=\n]*=\s*({NUMBER}|-?nan|-?inf)\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------

def stop_time(log):
    found = STOP_TIME.search(log)
    return f" at {1e6 * float(found[1]):.2f} us" if found else ""


def figures(log, names, source):
    """The named figures of an ngspice log; a missing or non-finite one fails."""
    stopped = STOPPED.search(log)
    if stopped:
        raise SimulationError(f"{source}: the simulation stopped ({stopped[0]}{stop_time(log)})")
    found = {name.lower(): float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no figure for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SimulationError(f"{source}: not a number: {', '.join(bad)}")
    return {name: found[name] for name in names}


def check_noise(log):
    """Every divider resistor makes noise, and no device's share is negative or nan."""
    shares = {name: float(value) for name, value in RESISTOR_NOISE.findall(log)}
    silent = sorted(DIVIDER_RESISTORS - {name for name, value in shares.items() if value > 0})
    if silent:
        raise SimulationError(f"noise: no noise from {', '.join(silent)}")
    for value in NOISE_SHARE.findall(log):
        if not float(value) >= 0:
            raise SimulationError(f"noise: a device gives {value} in the .noise summary")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def write_deck(folder, name, body, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* hake-rail model, block run {name}\n"
                    f".include {header}\n.include {netlist}\n{body}")
    return deck


def ngspice(deck, limit_seconds=1800):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                          text=True, timeout=limit_seconds)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    stopped = STOPPED.search(log)
    if stopped:
        raise SimulationError(f"{deck.stem}: the simulation stopped ({stopped[0]}{stop_time(log)})")
    if done.returncode != 0:
        raise SimulationError(f"{deck.stem}: ngspice exited with status {done.returncode}")
    return log


def run_blocks(folder, header, netlist):
    """Every block run, into one dictionary of figures; parameters.json keeps it."""
    folder = Path(folder)
    blocks = {}
    for name, names in DECK_FIGURES.items():
        deck = write_deck(folder, name, (DECKS / f"{name}.cir").read_text(), header, netlist)
        log = ngspice(deck)
        if name == "noise":
            check_noise(log)
        blocks.update(figures(log, names, name))
    (folder / "parameters.json").write_text(json.dumps(blocks, indent=1, sort_keys=True) + "\n")
    return blocks
