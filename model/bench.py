# ---------------------------------------------------------------------------
# bench.py    command bench: block runs, model, full-circuit comparison
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from pathlib import Path

from model.blocks import ROOT, SimulationError, figures, ngspice, run_blocks
from model.hake_model import F_SW, operating_point, plate_loss, threshold

REGULATION = ROOT / "benches" / "regulation.sp"
INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$")
SUPPLY_PARAM = re.compile(r"(?im)^\.param\s+(vin|vdd)\s*=.*$")
POINT = {"vin": 3.3, "iload": 1e-3}
LIGHT_LOAD = 1e-4
TRANSISTOR_FIGURES = ["vout_avg", "efficiency_pct", "ripple_mv"]

# The regulation bench's run of the same corner and point, in the same
# sign-off run, is the same deck on the same netlist; its last line is this
# echo. A run still going is polled every POLL_SECONDS, POLLS times at most
# (its own limit is 120 minutes), before the bench runs the deck itself.
FINISHED = re.compile(r"(?m)^activity window from ")
POLLS = 240
POLL_SECONDS = 30
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*$")


# ---------------------------------------------------------------------------
# Full circuit
# ---------------------------------------------------------------------------

def expand(text):
    """Includes under $ROOT written out in place, and $ROOT made absolute."""
    text = INCLUDE.sub(lambda found: expand((ROOT / found[1]).read_text()), text)
    return text.replace("$ROOT", str(ROOT))


def regulation_deck(header, netlist, iload):
    """benches/regulation.sp as it stands, behind the corner's header and netlist."""
    body = REGULATION.read_text().split("\n", 1)[1]
    body = SUPPLY_PARAM.sub("", body)
    body = re.sub(r"(?im)^\.param\s+iload\s*=.*$", f".param iload = {iload:g}", body)
    return (f"* hake-rail model bench, full circuit at {iload * 1e3:g} mA\n"
            f".include {header}\n.include {netlist}\n{expand(body)}")


def logical_lines(text):
    """Lines without comments, continuations joined, blanks collapsed, lower case."""
    text = re.sub(r"\n\+", " ", text)
    lines = (line.split(";")[0] for line in text.splitlines())
    return [" ".join(line.split()).lower() for line in lines
            if line.strip() and not line.lstrip().startswith("*")]


def subckts(text):
    """Each .subckt of a netlist, by name, as its logical lines."""
    return {found[1].lower(): logical_lines(found[0]) for found in SUBCKT.finditer(text)}


def same_circuit(run, header, netlist, deck=REGULATION):
    """True when a regulation run's folder holds this corner's header, this
    netlist's definition of every cell it uses, and every line of the deck."""
    try:
        deck_lines = set(logical_lines((run / "run.sp").read_text()))
        used = subckts((run / "cells.spice").read_text())
    except OSError:
        return False
    ours = subckts(Path(netlist).read_text())
    if not used or any(ours.get(name) != lines for name, lines in used.items()):
        return False
    wanted = logical_lines(Path(header).read_text())
    wanted += [line for line in logical_lines(deck.read_text().split("\n", 1)[1])
               if not line.startswith(".include")]
    return all(line in deck_lines for line in wanted)


def regulation_run(folder, corner):
    """The regulation bench's run folder of this corner beside this bench's."""
    name = f"{corner}_iload_{POINT['iload']:g}_vin_{POINT['vin']:g}"
    return Path(folder).resolve().parent.parent / "regulation" / name


def reused_run(run, header, netlist, polls=POLLS, wait=POLL_SECONDS, deck=REGULATION):
    """The full-circuit figures of a finished regulation run of the same
    circuit, or None where there is none to take. A finished run without
    them fails, as the same deck run here would."""
    if not same_circuit(run, header, netlist, deck):
        return None
    for poll in range(polls + 1):
        log = (run / "run.log").read_text(errors="replace") if (run / "run.log").exists() else ""
        if FINISHED.search(log):
            return figures(log, TRANSISTOR_FIGURES, f"regulation run {run.name}")
        if poll < polls:
            time.sleep(wait)
    return None


def transistor_run(folder, header, netlist, iload):
    deck = Path(folder) / "regulation.sp"
    deck.write_text(regulation_deck(header, netlist, iload))
    log = ngspice(deck, limit_seconds=3600)
    return figures(log, TRANSISTOR_FIGURES, "full circuit")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="hake-rail model bench")
    parser.add_argument("--transistors", action="store_true",
                        help="compare with one full-circuit run at 3.3 V and 1 mA")
    arguments = parser.parse_args()

    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vin = float(os.environ.get("SIGNOFF_VIN", POINT["vin"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    blocks = run_blocks(folder, header, netlist)
    for name, value in blocks.items():
        show(name, value)

    # model at the row's point and at light load
    point = operating_point(blocks, vin, POINT["iload"], vdd)
    light = operating_point(blocks, vin, LIGHT_LOAD, vdd)
    show("model_phase1_share", point["shares"]["phase1"][0])
    show("model_phase2_share", point["shares"]["phase2"][0])
    for name in ("vout", "ripple_mv", "threshold_spread_mv", "r_ssl_ohm", "r_fsl_ohm", "r_out_ohm"):
        show(f"model_{name}", point[name])
    for name, value in point["losses_uw"].items():
        show(f"p_{name}_uw", value)
    show("p_plates_full_uw", 1e6 * plate_loss(blocks, vin, threshold(blocks), F_SW))
    show("eff_model_pct", point["efficiency_pct"])
    show("eff_light_pct", light["efficiency_pct"])
    show("ripple_light_mv", light["ripple_mv"])

    if arguments.transistors:
        if abs(vin - POINT["vin"]) > 1e-9:
            raise SimulationError(f"the comparison is made at {POINT['vin']} V, not {vin} V")
        run = regulation_run(folder, os.environ["SIGNOFF_CORNER"])
        transistors = reused_run(run, header, netlist)
        if transistors is None:
            print("full circuit: run here, as no finished regulation run of this corner and "
                  "circuit lies beside this one", flush=True)
            transistors = transistor_run(folder, header, netlist, POINT["iload"])
        else:
            print(f"full circuit: figures of the regulation bench's run {run.name} of the "
                  "same deck and netlist", flush=True)
        show("eff_transistor_pct", transistors["efficiency_pct"])
        show("vout_transistor", transistors["vout_avg"])
        show("ripple_transistor_mv", transistors["ripple_mv"])
        show("eff_error_pts", abs(point["efficiency_pct"] - transistors["efficiency_pct"]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
