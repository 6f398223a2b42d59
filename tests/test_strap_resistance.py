# ---------------------------------------------------------------------------
# test_strap_resistance.py    strap geometry to ohms
# ---------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

db = pytest.importorskip("klayout.db")

import strap_resistance  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SHEET = {"Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}
VIA = {"Via2": 9.0, "Via3": 9.0, "Via4": 9.0}
CUT = 0.19


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("strap")
    return layout


def box(layout, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    layout.top_cell().shapes(index).insert(db.DBox(x1, y1, x2, y2))


def label(layout, layer, name, x, y):
    index = layout.layer(*layer)
    layout.top_cell().shapes(index).insert(db.DText(name, x, y))


def contact_column(layout, x, height, layer=(29, 0)):
    """A column of cuts across the strap, one contact."""
    count = 0
    y = 0.1
    while y + CUT <= height - 0.1 + 1e-9:
        box(layout, layer, x - CUT / 2, y, x + CUT / 2, y + CUT)
        y += 0.22
        count += 1
    return count


def strip(length, width=2.0):
    layout = new_layout()
    box(layout, (30, 0), 0.0, 0.0, length, width)
    label(layout, (30, 25), "BOT", 0.5, width / 2)
    return layout


def test_single_contact_at_the_far_end():
    layout = strip(100.0)
    cuts = contact_column(layout, 99.7, 2.0)
    found = strap_resistance.strap_resistance(layout, "BOT", SHEET, VIA)
    # metal from the port square's edge at 1.0 um to the contact, then the cuts
    wanted = 0.088 * (99.7 - 1.0) / 2.0 + 9.0 / cuts
    assert found == pytest.approx(wanted, rel=0.02)


def test_even_contacts_give_about_a_third():
    count = 20
    layout = strip(41.0)
    positions = [1.0 + (i + 0.5) * 2.0 for i in range(count)]
    cuts = [contact_column(layout, x, 2.0) for x in positions]
    found = strap_resistance.strap_resistance(layout, "BOT", SHEET, VIA)

    # each piece of strap carries the shares of the contacts beyond it
    metal = 0.0
    edge = 1.0
    for k, x in enumerate(positions):
        metal += 0.088 * (x - edge) / 2.0 * ((count - k) / count) ** 2
        edge = x
    wanted = metal + sum(9.0 / n / count ** 2 for n in cuts)
    assert found == pytest.approx(wanted, rel=0.03)
    assert metal == pytest.approx(0.088 * 40.0 / 2.0 / 3.0, rel=0.05)


def test_metal4_over_the_strap_halves_the_metal():
    alone = strip(40.0)
    contact_column(alone, 39.7, 2.0)
    stacked = strip(40.0)
    cuts = contact_column(stacked, 39.7, 2.0)
    box(stacked, (50, 0), 0.0, 0.0, 40.0, 2.0)
    for x in [0.3 + 0.5 * i for i in range(80)]:
        contact_column(stacked, x, 2.0, layer=(49, 0))
    via_part = 9.0 / cuts
    metal_alone = strap_resistance.strap_resistance(alone, "BOT", SHEET, VIA) - via_part
    metal_stacked = strap_resistance.strap_resistance(stacked, "BOT", SHEET, VIA) - via_part
    # a little above a half, because the current drops back to Metal3
    # through the cuts next to the port
    assert 0.5 < metal_stacked / metal_alone < 0.6


def test_far_contact_costs_more_than_near_one():
    near = strip(40.0)
    contact_column(near, 10.0, 2.0)
    far = strip(40.0)
    contact_column(far, 30.0, 2.0)
    r_near = strap_resistance.strap_resistance(near, "BOT", SHEET, VIA)
    r_far = strap_resistance.strap_resistance(far, "BOT", SHEET, VIA)
    assert r_far - r_near == pytest.approx(0.088 * 20.0 / 2.0, rel=0.03)


def test_missing_label_fails():
    layout = strip(20.0)
    contact_column(layout, 19.7, 2.0)
    with pytest.raises(strap_resistance.StrapError, match="no label VOUT"):
        strap_resistance.strap_resistance(layout, "VOUT", SHEET, VIA)


def test_strap_without_contacts_fails():
    layout = strip(20.0)
    with pytest.raises(strap_resistance.StrapError, match="no Via2 contact"):
        strap_resistance.strap_resistance(layout, "BOT", SHEET, VIA)


def test_kit_values_are_read():
    sheet, via = strap_resistance.read_itf(os.path.join(CASES, "strap_known.itf"))
    assert sheet["Metal3"] == pytest.approx(0.088)
    assert sheet["Metal5"] == pytest.approx(0.099)
    assert via["Via3"] == pytest.approx(9.0)


def test_garbled_kit_file_fails():
    with pytest.raises(strap_resistance.StrapError, match="Metal4"):
        strap_resistance.read_itf(os.path.join(CASES, "strap_garbled.itf"))


def test_command_writes_one_line_a_net(tmp_path, capsys):
    layout = strip(20.0)
    contact_column(layout, 19.7, 2.0)
    path = str(tmp_path / "strap.gds")
    layout.write(path)
    itf = os.path.join(CASES, "strap_known.itf")
    assert strap_resistance.main(["strap_resistance.py", "--itf", itf, path, "BOT"]) == 0
    name, ohms = capsys.readouterr().out.split()
    assert name == "BOT" and float(ohms) > 0.7
    assert strap_resistance.main(["strap_resistance.py", "--itf", itf,
                                  str(tmp_path / "none.gds"), "BOT"]) == 1
