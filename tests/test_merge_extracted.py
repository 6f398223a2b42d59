# ---------------------------------------------------------------------------
# test_merge_extracted.py    finger merging of the extracted core cells
# ---------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_extracted  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.readlines()


def merged(case, schematic="merge_known_schematic.spice", library=()):
    drawn = merge_extracted.Schematic(read(schematic), [read(c) for c in library])
    return merge_extracted.merge(read(case), drawn)


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Xm"):
            params = dict(f.split("=", 1) for f in fields[6:])
            found[fields[0]] = (fields[1:6], {k: float(v) for k, v in params.items()
                                              if k != "pre_layout"})
    return found


def test_parallel_fingers_merge_with_areas_on_their_nets():
    found = devices(merged("merge_known.spice"))
    terminals, params = found["Xm0"]
    assert terminals == ["A", "G", "B", "VSS", "sg13_hv_nmos"]
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(6e-6)
    assert params["l"] == pytest.approx(0.6e-6)
    # X1 is drawn source-first: its as (5p) sits on A and its ad (3p) on B
    assert params["ad"] == pytest.approx((1 + 5 + 7) * 1e-12)
    assert params["as"] == pytest.approx((2 + 3 + 11) * 1e-12)
    assert params["pd"] == pytest.approx((4 + 20 + 28) * 1e-6)
    assert params["ps"] == pytest.approx((8 + 12 + 44) * 1e-6)


def test_other_length_gate_and_width_stay_apart():
    found = devices(merged("merge_known.spice"))
    assert len(found) == 4
    widths = sorted((p["l"], p["w"]) for _, p in found.values())
    assert widths == [pytest.approx((0.6e-6, 1e-6)), pytest.approx((0.6e-6, 2e-6)),
                      pytest.approx((0.6e-6, 6e-6)), pytest.approx((1.2e-6, 2e-6))]


def test_resistors_and_wiring_capacitance_pass_through():
    lines = merged("merge_known.spice")
    assert "X6 A B rppd l=5u w=4u" in lines
    assert "Cw0 A VSS 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("case", ["merge_multiplier.spice", "merge_garbled.spice",
                                  "merge_no_ends.spice"])
def test_unreadable_netlists_fail(case):
    with pytest.raises(merge_extracted.NetlistError):
        merged(case)


def test_missing_file_fails(tmp_path):
    out = tmp_path / "out.spice"
    schematic = os.path.join(CASES, "merge_known_schematic.spice")
    assert merge_extracted.main(["merge", str(tmp_path / "absent.spice"), schematic,
                                 str(out)]) == 1
    assert not out.exists()


# ---------------------------------------------------------------------------
# Orientation from the schematic
# ---------------------------------------------------------------------------

def by_gate(lines):
    return {(terminals[1], terminals[0], terminals[2]): params
            for terminals, params in devices(lines).values()}


def test_reversed_first_finger_takes_schematic_orientation():
    found = by_gate(merged("merge_reversed.spice", "merge_reversed_schematic.spice",
                           ["merge_library.spice"]))
    # X0 is drawn source-first: its as (2p) sits on D and its ad (1p) on S
    params = found[("G", "D", "S")]
    assert params["ng"] == 2
    assert params["w"] == pytest.approx(2e-6)
    assert params["ad"] == pytest.approx((2 + 3) * 1e-12)
    assert params["as"] == pytest.approx((1 + 5) * 1e-12)
    assert params["pd"] == pytest.approx((8 + 12) * 1e-6)
    assert params["ps"] == pytest.approx((4 + 20) * 1e-6)


def test_standard_cell_devices_take_library_orientation():
    found = by_gate(merged("merge_reversed.spice", "merge_reversed_schematic.spice",
                           ["merge_library.spice"]))
    assert set(found) == {("G", "D", "S"), ("A", "Y", "xst_mid"), ("A", "xst_mid", "VSS")}
    top = found[("A", "Y", "xst_mid")]
    assert (top["ad"], top["as"]) == (pytest.approx(0.3e-12), pytest.approx(0.2e-12))
    assert (top["pd"], top["ps"]) == (pytest.approx(2.5e-6), pytest.approx(1.5e-6))
    bottom = found[("A", "xst_mid", "VSS")]
    assert (bottom["ad"], bottom["as"]) == (pytest.approx(0.2e-12), pytest.approx(0.4e-12))


def test_command_writes_schematic_orientation(tmp_path):
    out = tmp_path / "out.spice"
    assert merge_extracted.main(
        ["merge", "--library", os.path.join(CASES, "merge_library.spice"),
         os.path.join(CASES, "merge_reversed.spice"),
         os.path.join(CASES, "merge_reversed_schematic.spice"), str(out)]) == 0
    assert "Xm0 D G S VSS sg13_lv_nmos" in out.read_text()


@pytest.mark.parametrize("schematic", [
    "merge_schematic_garbled.spice", "merge_schematic_other.spice",
    "merge_schematic_unmatched.spice", "merge_schematic_ambiguous.spice",
    "merge_schematic_fingers.spice", "merge_garbled.spice", "merge_no_ends.spice"])
def test_unusable_schematics_fail(schematic):
    with pytest.raises(merge_extracted.NetlistError):
        merged("merge_reversed.spice", schematic, ["merge_library.spice"])


def test_standard_cell_without_library_fails():
    with pytest.raises(merge_extracted.NetlistError):
        merged("merge_reversed.spice", "merge_reversed_schematic.spice")


def test_missing_schematic_fails(tmp_path):
    out = tmp_path / "out.spice"
    assert merge_extracted.main(
        ["merge", os.path.join(CASES, "merge_reversed.spice"),
         str(tmp_path / "absent.spice"), str(out)]) == 1
    assert not out.exists()


# ---------------------------------------------------------------------------
# Strap resistance
# ---------------------------------------------------------------------------

def with_straps(case):
    straps = merge_extracted.read_straps(read(case))
    return merge_extracted.add_straps(merged("merge_known.spice"), straps)


def test_straps_sit_between_port_and_devices():
    lines = with_straps("merge_straps.txt")
    straps = [line.split() for line in lines if line.startswith("Rstrap")]
    assert straps == [["Rstrap_A", "A", "A_strap", "0.50000", "tc1=0.00353"],
                      ["Rstrap_B", "B", "B_strap", "1.25000", "tc1=0.00353"]]
    terminals, _ = devices(lines)["Xm0"]
    assert terminals[:4] == ["A_strap", "G", "B_strap", "VSS"]
    assert "X6 A_strap B_strap rppd l=5u w=4u" in lines
    assert "Cw0 A VSS 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("case", ["merge_straps_garbled.txt", "merge_straps_no_port.txt"])
def test_unusable_straps_fail(case):
    with pytest.raises(merge_extracted.NetlistError):
        with_straps(case)


def test_empty_straps_fail():
    with pytest.raises(merge_extracted.NetlistError, match="no strap"):
        merge_extracted.read_straps(["* nothing\n"])
