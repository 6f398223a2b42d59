# ---------------------------------------------------------------------------
# test_loadrange_run.py    the load-range command's choice of deck
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loadrange_run", ROOT / "benches" / "loadrange_run.py")
loadrange_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loadrange_run)


def test_corner_run_takes_the_wake_up_deck():
    assert loadrange_run.deck_for("") == loadrange_run.CORNER_DECK
    assert loadrange_run.deck_for("  ") == loadrange_run.CORNER_DECK


@pytest.mark.parametrize("seed", ["1", "5"])
def test_mismatch_sample_takes_the_sample_deck(seed):
    assert loadrange_run.deck_for(seed) == loadrange_run.SAMPLE_DECK


@pytest.mark.parametrize("seed", ["x", "-1", "1.5"])
def test_garbled_seed_fails(seed):
    with pytest.raises(ValueError):
        loadrange_run.deck_for(seed)


@pytest.mark.parametrize("deck", [loadrange_run.CORNER_DECK, loadrange_run.SAMPLE_DECK])
def test_run_deck_puts_header_and_netlist_first(deck, tmp_path):
    run = loadrange_run.write_run(tmp_path, deck, "/h/header.spice", "/n/cells.spice")
    lines = run.read_text().splitlines()
    assert lines[0] == deck.read_text().splitlines()[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    text = run.read_text()
    # the supplies are the header's; the board is written out in place
    assert not any(line.replace(" ", "").startswith((".paramvin=", ".paramvdd="))
                   for line in lines[3:])
    assert "$ROOT" not in text and "vclk   clks" in text
    assert "xdut   vin_p vdd_p 0 vout clk_p pd_p vref_p hake_rail" in text


def test_missing_environment_fails(tmp_path):
    with pytest.raises(KeyError):
        loadrange_run.main({"SIGNOFF_DIR": str(tmp_path)})
