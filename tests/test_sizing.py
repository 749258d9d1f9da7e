"""Sizing sweep tests"""

from pathlib import Path

import pytest

from charz import corners, liberty
from charz.spice import SimulationError
from layout import placement
from study import sizing
from study.sizing import SLEW_LIMIT_NS, Sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
EXTRACTED = ROOT / "build" / "extracted" / "crawl_dly4_1.spice"


def row(length, leakage, delay, slew_ns, inner_pmos=sizing.WIDTH_MIN):
    """A sweep row with the same figures at both corners"""
    figures = (leakage, delay, slew_ns * 1e-9)
    return {"sizing": Sizing(length, sizing.WIDTH_MIN, inner_pmos), "tt": figures, "ss": figures}


# Choice

def test_slew_at_limit_allowed():
    print("choosing with a row at the slew limit")
    assert sizing.choose([row(2.0, 1e-12, 1e-9, SLEW_LIMIT_NS)])["sizing"].inner_length == 2.0


def test_slew_just_past_limit_refused():
    print("choosing with a row 1 ps past the slew limit")
    with pytest.raises(ValueError, match="no sizing"):
        sizing.choose([row(2.0, 1e-12, 1e-9, SLEW_LIMIT_NS + 0.001)])


@pytest.mark.parametrize("order", [1, -1])
def test_least_leakage_per_ps_chosen_in_both_orders(order):
    print(f"choosing between two rows, order {order}")
    slower = row(2.4, 1e-12, 2e-9, 1.9)
    faster = row(2.0, 1e-12, 1e-9, 1.5)
    assert sizing.choose([slower, faster][::order]) is slower


@pytest.mark.parametrize("order", [1, -1])
def test_equal_leakage_per_ps_takes_fewer_sites_in_both_orders(order):
    print(f"choosing between two rows of equal leakage per ps, order {order}")
    small = row(2.0, 1e-12, 1e-9, 1.5)
    large = row(3.0, 1e-12, 1e-9, 1.5)
    assert small["sizing"].sites() < large["sizing"].sites()
    assert sizing.choose([large, small][::order]) is small


@pytest.mark.parametrize("order", [1, -1])
def test_row_past_limit_loses_to_worse_row_in_both_orders(order):
    print(f"choosing between a better row past the limit and a worse one within it, order {order}")
    past = row(3.0, 1e-12, 5e-9, SLEW_LIMIT_NS + 0.5)
    within = row(2.0, 1e-12, 1e-9, 1.5)
    assert sizing.choose([past, within][::order]) is within


# Area and netlist

def test_sites_agree_with_placer():
    print("comparing the sweep's width with the placer's for the chosen cell")
    placed = placement.read(ROOT / "cells" / "crawl_dly4_1" / "crawl_dly4_1.place")
    assert placed.sites == Sizing(2.4, sizing.WIDTH_MIN, 2 * sizing.WIDTH_MIN).sites() == 19


def test_sites_by_hand():
    # Two pairs of 0.34 + 0.38 + 0.34 um of diffusion, one break of 0.21 um, 0.31 um at each side,
    # and gates of 0.6 + 2 + 2 + 0.6 um make 8.15 um, 17 sites of 0.48 um
    print("counting the sites of a sizing with 2 um inner gates")
    assert Sizing(2.0, sizing.WIDTH_MIN, sizing.WIDTH_MIN).sites() == 17


def test_least_width_contacts():
    print("checking the least width against the template")
    assert sizing.WIDTH_MIN == pytest.approx(0.32)


def test_netlist_carries_wiring_and_drawn_devices():
    text = Sizing(2.4, 0.32, 0.64).netlist()
    print(text)
    assert text.count("pre_layout=0") == 8
    assert "XMP1 n2 n1 VDD VDD sg13_hv_pmos w=0.64u l=2.4u" in text
    assert "c_n2 n2 VSS 2.3f" in text


# Log reading

def measure_with_log(tmp_path, monkeypatch, name):
    monkeypatch.setattr(sizing, "run", lambda folder, deck: (CASES / name).read_text())
    return sizing.measure("case", Sizing(2.4, 0.32, 0.64).netlist(), "dly4", corners.load()["tt"], tmp_path)


def test_log_read_by_hand(tmp_path, monkeypatch):
    # The supply currents of -0.1 pA and -0.2 pA at 3.3 V give 0.495 pW, the delays 2 ns and 3 ns give
    # 2.5 ns, and the slowest of the six transitions is 1.9 ns
    print("reading a written log")
    leakage, delay, slew = measure_with_log(tmp_path, monkeypatch, "clean.log")
    assert leakage == pytest.approx(0.495e-12)
    assert delay == pytest.approx(2.5e-9)
    assert slew == pytest.approx(1.9e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.log", "results are missing"),
    ("garbled.log", "results are missing"),
    ("failed.log", "measure fall_n3 failed"),
    ("negative.log", "which is no leakage"),
])
def test_bad_log_refused(name, message, tmp_path, monkeypatch):
    print(f"reading {name}")
    with pytest.raises(SimulationError, match=message):
        measure_with_log(tmp_path, monkeypatch, name)


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    print("running the sweep's command with a missing extracted netlist")
    status = sizing.main(["--extracted", str(tmp_path / "nothing.spice"), "--out", str(tmp_path / "out.rst"),
                          "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err


# A second simulation of the drawn cell

def test_extracted_cell_agrees_with_liberty(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make first")
    corner = corners.load()["tt"]
    print("measuring crawl_dly4_1 at tt with the sweep's deck")
    leakage, delay, _ = sizing.measure("crawl_dly4_1", f".include {EXTRACTED}", "crawl_dly4_1", corner, tmp_path)

    # Read the Liberty's mean leakage, and its delays at 10 fF between the 0.1 and 0.2 ns slews. A
    # 0.2 ns ramp from rail to rail has a 20 to 80 % slew of 0.12 ns.
    cell = next(group for group in liberty.read(ROOT / "lib" / "crawl_tt.lib").get_groups("cell")
                if str(group.args[0]).strip('"') == "crawl_dly4_1")
    timing = cell.get_group("pin", "X").get_groups("timing")[0]
    slews = [float(value) for value in timing.get_group("cell_rise").get_array("index_1")[0]]
    loads = [float(value) for value in timing.get_group("cell_rise").get_array("index_2")[0]]
    row_low, row_high, column = slews.index(0.1), slews.index(0.2), loads.index(0.01)
    share = (0.12 - 0.1) / (0.2 - 0.1)
    tables = []
    for name in ("cell_rise", "cell_fall"):
        values = timing.get_group(name).get_array("values")
        low, high = float(values[row_low][column]), float(values[row_high][column])
        tables.append(low + share * (high - low))
    expected_delay = sum(tables) / 2 * 1e-9
    expected_leakage = float(cell["cell_leakage_power"]) * 1e-12
    print(f"sweep deck: {leakage * 1e12:.4f} pW and {delay * 1e9:.4f} ns; "
          f"Liberty: {expected_leakage * 1e12:.4f} pW and {expected_delay * 1e9:.4f} ns")
    assert leakage == pytest.approx(expected_leakage, rel=0.01)
    assert delay == pytest.approx(expected_delay, rel=0.02)
