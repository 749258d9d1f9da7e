"""Bootstrapped-inverter bench tests"""

import re
from pathlib import Path

import numpy
import pytest

from charz import cells, corners, spice
from study import bsinv
from study.bsinv import BenchError, Device, Instance, Reading, Subcircuit
from study.leakage import Setting

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = [ROOT / "cells" / name / f"{name}.spice" for name in (bsinv.BSINV, bsinv.DRIVER, *bsinv.CHAIN_CELLS)]


def case_part(devices, name="x1"):
    """A cell of the given transistors, placed with its supply ports on the deck's vdd and vss"""
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
    cell = Subcircuit("case", ("VDD", "VSS"), tuple(devices), (), frozenset(nets))
    return Instance(name, cell, {"VDD": "vdd", "VSS": "vss"})


NMOS = Device("xn", "n", "low", "gate", "low", "VSS")
PMOS = Device("xp", "p", "high", "gate", "high", "VDD")


def waves(**vectors):
    return {name: numpy.array(values, dtype=float) for name, values in vectors.items()}


# Picks of a least or greatest, each with two unequal values in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest(order):
    readings = [Reading(1.0, "small"), Reading(2.0, "large")][::order]
    assert bsinv.least(readings).where == "small"
    assert bsinv.greatest(readings).where == "large"


def test_least_of_nothing_fails():
    with pytest.raises(BenchError, match="nothing to take the least of"):
        bsinv.least([])


@pytest.mark.parametrize("low, high", [(0.2, 0.5), (0.6, 0.1)])
def test_junction_margin_picks_the_least_node(low, high):
    # The NMOS diffusion sits low above VSS, the PMOS one high below VDD
    part = case_part([NMOS, PMOS])
    found = bsinv.junction_margins(waves(**{"v(vdd)": [3.3], "v(vss)": [0], "v(x1.low)": [low],
                                            "v(x1.high)": [3.3 - high], "v(x1.gate)": [0]}), [part], "case")
    pick = bsinv.least(found)
    assert pick.value == pytest.approx(min(low, high))
    assert pick.where.startswith("low" if low < high else "high")


@pytest.mark.parametrize("order", [1, -1])
def test_junction_margin_picks_the_least_moment(order):
    levels = [0.4, 0.1][::order]
    found = bsinv.junction_margins(waves(**{"time": [0, 1e-6], "v(vdd)": [3.3, 3.3], "v(vss)": [0, 0],
                                            "v(x1.low)": levels, "v(x1.gate)": [0, 0]}), [case_part([NMOS])], "case")
    assert [reading.value for reading in found] == [pytest.approx(0.1)] * 2
    assert found[0].where.endswith(f"at {1 if order == 1 else 0:g} us")


@pytest.mark.parametrize("order", [1, -1])
def test_junction_margin_picks_the_least_cell(order):
    parts = [case_part([NMOS], "x1"), case_part([NMOS], "x2")]
    levels = dict(zip(["v(x1.low)", "v(x2.low)"], [[0.3], [0.2]][::order]))
    found = bsinv.junction_margins(waves(**{"v(vdd)": [3.3], "v(vss)": [0], "v(x1.gate)": [0], "v(x2.gate)": [0],
                                            **levels}), parts, "case")
    assert bsinv.least(found).where.endswith(f"in x{2 if order == 1 else 1}, case")


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_picks_the_greatest_terminal(order):
    # The gate sits 3.3 V from its source and body, and 3.4 V or 3.2 V from its drain
    device = Device("xn", "n", "low", "gate", "VSS", "VSS")
    found = bsinv.oxide_peaks(waves(**{"v(vdd)": [3.3], "v(vss)": [0], "v(x1.gate)": [3.3],
                                       "v(x1.low)": [[-0.1, 0.1][::order][0]]}), [case_part([device])], "case")
    pick = bsinv.greatest(found)
    assert pick.value == pytest.approx(3.4 if order == 1 else 3.3)
    assert pick.where.startswith("gate to drain" if order == 1 else "gate to source")


@pytest.mark.parametrize("order", [1, -1])
def test_forward_current_picks_the_greatest_device(order):
    currents = [2e-12, 5e-12][::order]
    found = bsinv.forward_currents(waves(**{"v(vdd)": [0.5], "i(@n.x1.xn.nsg13_hv_nmos[ibe])": [currents[0]],
                                            "i(@n.x1.xp.nsg13_hv_pmos[ibe])": [currents[1]]}),
                                   [case_part([NMOS, PMOS])], "case")
    pick = bsinv.greatest(found)
    assert pick.value == pytest.approx(5e-12)
    assert pick.where.startswith("xp" if order == 1 else "xn")


def boost_waves(y, np_above=0.8, nn_below=0.7, vbl=1.0, vbh=2.0):
    """A rises at 0.5 us and falls at 2.5 us, over five points 1 us apart, with Y as given"""
    return waves(**{"time": [0, 1e-6, 2e-6, 3e-6, 4e-6], "v(a)": [0, 3.0, 3.0, 0, 0], "v(y1)": y,
                    "v(x1.np)": [vbh + np_above] * 5, "v(x1.nn)": [vbl - nn_below] * 5})


BOOST_PART = Instance("x1", Subcircuit("case", ("A", "Y"), (), (), frozenset()), {"A": "a", "Y": "y1"})


@pytest.mark.parametrize("order", [1, -1])
def test_boost_picks_the_least_edge(order):
    # Y falls at 1.5 us with NP 0.8 V above VBH, and rises at 3.5 us with NN 0.7 V below VBL
    np_above, nn_below = [0.8, 0.7][::order]
    found = bsinv.boosts(boost_waves([2.0, 2.0, 1.0, 1.0, 2.0], np_above, nn_below), BOOST_PART, 1.0, 2.0, 3.0, "case")
    pick = bsinv.least(found)
    assert len(found) == 2
    assert pick.value == pytest.approx(70)
    assert pick.where.startswith("nn" if order == 1 else "np")


def test_boost_counts_none_where_y_never_rises():
    found = bsinv.boosts(boost_waves([2.0, 2.0, 1.0, 1.0, 1.0]), BOOST_PART, 1.0, 2.0, 3.0, "case")
    pick = bsinv.least(found)
    print(pick.where)
    assert pick.value == 0 and "Y never rises through the window's middle" in pick.where


def test_boost_counts_none_where_y_falls_only_after_the_next_edge():
    # Y falls at 2.75 us, after A's falling edge at 2.5 us, so the rising edge of A did not switch it
    found = bsinv.boosts(boost_waves([2.0, 2.0, 2.0, 4 / 3, 4 / 3]), BOOST_PART, 1.0, 2.0, 3.0, "case")
    pick = bsinv.least(found)
    print(pick.where)
    assert pick.value == 0 and "Y never falls through the window's middle between 0.5 and 2.5 us" in pick.where


def test_boost_without_an_edge_of_a_fails():
    vectors = boost_waves([2.0] * 5)
    vectors["v(a)"] = numpy.zeros(5)
    with pytest.raises(BenchError, match="never crosses half of VDD"):
        bsinv.boosts(vectors, BOOST_PART, 1.0, 2.0, 3.0, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_hold_picks_the_least_state_and_cell(order):
    # Y high at 1.95 V is at 90 % and Y low at 1.02 V at 96 % of half the window
    levels = dict([("high", (1.95, True)), ("low", (1.02, False))][::order])
    pick = bsinv.least(bsinv.hold_shares(levels, 1.0, 2.0))
    assert (pick.where, pick.value) == ("high", pytest.approx(90))


def test_hold_of_a_wrong_level_is_negative():
    (reading,) = bsinv.hold_shares({"wrong": (1.2, True)}, 1.0, 2.0)
    assert reading.value == pytest.approx(-60)


@pytest.mark.parametrize("order", [1, -1])
def test_window_ratio_picks_the_greater_level(order):
    low, high = [3.0, 7.0][::order]
    powers = {"VSS": 1e-14, "VBL": low * 1e-14, "VDD": 2e-14, "VBH": high * 2e-14}
    pick = bsinv.greatest(bsinv.window_ratios(powers))
    assert pick.value == pytest.approx(7.0)
    assert pick.where.startswith("A at VBH" if order == 1 else "A at VBL")


def test_window_ratio_without_rail_power_fails():
    with pytest.raises(BenchError, match="with A at VSS, so no ratio"):
        bsinv.window_ratios({"VSS": 0.0, "VBL": 1e-14, "VDD": 1e-14, "VBH": 1e-14})


# Limits that the bench judges itself, each just inside and just past

@pytest.mark.parametrize("vdd, counted", [(bsinv.FLOOR_V, True), (bsinv.FLOOR_V - 1e-6, False)])
def test_floor_between_margin_and_forward_current(vdd, counted):
    vectors = waves(**{"v(vdd)": [vdd], "v(vss)": [0], "v(x1.low)": [-0.05], "v(x1.gate)": [0],
                       "i(@n.x1.xn.nsg13_hv_nmos[ibe])": [1e-13]})
    margins = bsinv.junction_margins(vectors, [case_part([NMOS])], "case")
    forward = bsinv.forward_currents(vectors, [case_part([NMOS])], "case")
    assert bool(margins) == counted and bool(forward) != counted


@pytest.mark.parametrize("skew, passes", [(0.0, True), (1 - 0.655 + 1e-9, False)])
def test_window_order_on_the_ramps(skew, passes):
    window = cells.Window(low=0.345, high=0.655, tolerance=0.01)
    if passes:
        assert bsinv.ramp_shares(window, (0.0, skew)) == (0.345, 0.655)
    else:
        with pytest.raises(BenchError, match="breaks VSS <= VBL <= VBH <= VDD"):
            bsinv.ramp_shares(window, (0.0, skew))


@pytest.mark.parametrize("offset, passes", [(bsinv.SETTLED_V * 0.99, True), (bsinv.SETTLED_V * 1.01, False)])
def test_idle_must_settle_the_boost_nodes(offset, passes):
    nets = {net: f"x1.{net}" for net in bsinv.BOOST_NETS}
    part = Instance("x1", Subcircuit("case", (), (), (), frozenset(nets)), {})
    vectors = waves(time=[0, 1], **{f"v({node})": [2.0 + offset] * 2 for node in nets.values()})
    operating = {"VDD": {f"v({node})": 2.0 for node in nets.values()}}
    if passes:
        bsinv.check_settled(vectors, [part], [(1, "VDD")], operating, "case")
    else:
        with pytest.raises(BenchError, match="too short"):
            bsinv.check_settled(vectors, [part], [(1, "VDD")], operating, "case")


@pytest.mark.parametrize("total, passes", [(5.9e-16, True), (6.1e-16, False), (-5.9e-16, True), (-6.1e-16, False)])
def test_currents_into_the_cell_sum_to_zero(total, passes):
    # Six ports of a cell that leaks 5 fA, within one floor of solver noise each
    values = {"i(v_vdd1)": -5e-15, "i(v_vss1)": 5e-15 - total, "i(v_vbh1)": 0.0, "i(v_vbl1)": 0.0,
              "i(v_a)": 0.0, "i(v_y1)": 0.0}
    if passes:
        bsinv.check_cell_currents(values, "case")
    else:
        with pytest.raises(BenchError, match="sum to"):
            bsinv.check_cell_currents(values, "case")


# Netlists and the node list

def test_schematic_reads():
    cell = bsinv.subcircuit(SCHEMATICS[0].read_text(), bsinv.BSINV)
    assert cell.ports == ("A", "Y", "VDD", "VSS", "VBH", "VBL")
    assert len(cell.devices) == 18 and len(cell.capacitors) == 4


def extracted_like(text):
    """The schematic as signoff extract writes a flat netlist: devices renumbered, sizes spelt
    out and wiring capacitance added"""
    count = iter(range(100))
    lines = []
    for line in text.splitlines():
        if line.startswith("XM") or line.startswith("XCB"):
            words = line.split()
            line = f"X{next(count)} {' '.join(words[1:])}" + (" pre_layout=0" if "hv" in line else "")
        lines.append(line)
        if line.startswith(".ends"):
            lines.insert(-1, "Cw0 np VSS 1.5e-16\nCw1 nn drive 2e-16")
    return "\n".join(lines)


def test_extracted_netlist_reads():
    cell = bsinv.subcircuit(extracted_like(SCHEMATICS[0].read_text()), bsinv.BSINV)
    assert len(cell.devices) == 18 and len(cell.capacitors) == 4
    assert all(re.fullmatch(r"x\d+", device.name) for device in cell.devices)


def extracted(name):
    """The netlist that signoff extract wrote for a cell, which the build must have made"""
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def test_extracted_netlist_runs(tmp_path):
    # Run the bench's 10 MHz run on a netlist written as signoff extract writes one
    text = extracted_like(SCHEMATICS[0].read_text()) + "\n" + extracted(bsinv.DRIVER).read_text()
    vectors, parts, (vbl, vbh) = bench_run(tmp_path, "switch_10MHz", text)
    margins = bsinv.junction_margins(vectors, parts, "extracted")
    assert len(margins) == 2 * 2 * 18 and all(re.match(r"\S+ of x\d+ in x[12],", reading.where) for reading in margins)
    assert bsinv.least(bsinv.boosts(vectors, parts[0], vbl, vbh, corners.load()["tt"].vdd, "extracted")).value > 0


def test_node_list_without_a_diffusion_fails():
    cell = bsinv.subcircuit(SCHEMATICS[0].read_text(), bsinv.BSINV)
    driver = bsinv.subcircuit(SCHEMATICS[1].read_text(), bsinv.DRIVER)
    parts = bsinv.instances(cell, driver)
    voltages, _ = bsinv.probes(parts)
    bsinv.check_covered(parts, voltages)
    with pytest.raises(BenchError, match="leaves out the (drain|source) pre_nb"):
        bsinv.check_covered(parts, [node for node in voltages if node != "x2.pre_nb"])


def test_operating_netlist_drops_only_the_capacitors():
    text = "\n".join(["XCBP np drive cap_cmim w=3.4u", "+ l=23.5u", "XMP1 np nb VBH VDD sg13_hv_pmos w=0.5u",
                      "+ l=1.0u", "Cw0 np VSS 1e-16"])
    assert bsinv.without_capacitors(text).splitlines() == ["XMP1 np nb VBH VDD sg13_hv_pmos w=0.5u", "+ l=1.0u",
                                                           "Cw0 np VSS 1e-16"]


def test_netlist_with_another_device_fails():
    text = ".subckt case A VSS\nXD A VSS dantenna\nXM A A VSS VSS sg13_hv_nmos\n.ends case\n"
    with pytest.raises(BenchError, match="XD is a dantenna"):
        bsinv.subcircuit(text, "case")


# Library cells ahead of the buffer

def chain_cell(name, ports=("A", "Y", "VDD", "VSS")):
    return Subcircuit(name, ports, (), (), frozenset(ports))


def run_named(name):
    (item,) = [item for item in bsinv.runs(cells.window(bsinv.BSINV)) if item.name == name]
    return item


def driven_run(label):
    return run_named(f"driven_{label}")


def test_chain_runs_from_the_source_to_the_buffer():
    cards = bsinv.chain_cards(driven_run("inv_pair"), {"crawl_inv_1": chain_cell("crawl_inv_1")})
    assert cards == ["xc1 source chain1 vdd0 vss0 crawl_inv_1", "xc2 chain1 in vdd0 vss0 crawl_inv_1"]


def test_chain_without_its_cell_fails():
    with pytest.raises(BenchError, match="needs crawl_dly4_1 ahead of the buffer"):
        bsinv.chain_cards(driven_run("dly4"), {})


def test_chain_cell_with_two_outputs_fails():
    cell = chain_cell("crawl_dly4_1", ("A", "X", "Z", "VDD", "VSS"))
    with pytest.raises(BenchError, match="expects A, one output, VDD and VSS"):
        bsinv.chain_cards(driven_run("dly4"), {"crawl_dly4_1": cell})


def test_chain_cell_without_vss_fails():
    cell = chain_cell("crawl_inv_1", ("A", "Y", "VDD"))
    with pytest.raises(BenchError, match="crawl_inv_1 has ports A Y VDD, where the bench expects"):
        bsinv.chain_cards(driven_run("inv_pair"), {"crawl_inv_1": cell})


def test_fastest_slew_is_a_straight_ramp():
    # The tables' least slew of 0.02 ns from 20 % to 80 % is a straight ramp of 0.02 / 0.6 ns
    item = driven_run("fastest_slew")
    edge = float(bsinv.input_source(item, 3.3, 1.1, 2.2).split()[3])
    assert item.chain == () and edge == pytest.approx(0.02e-9 / 0.6, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_figures_take_the_driven_runs(order):
    switched, driven = sorted((3.30, 3.35), reverse=order < 0)
    one = [Reading(1.0, "one")]
    outcome = bsinv.Outcome(margins=one, forward=one, boost=one, hold=one, ratios=one,
                            oxide=[Reading(switched, "switched"), Reading(driven, "driven")],
                            driven_oxide=[Reading(driven, "driven")])
    found = bsinv.figures(outcome)
    assert found["oxide_margin_mv"] == pytest.approx(3300 - max(switched, driven) * 1e3)
    assert found["driven_oxide_margin_mv"] == pytest.approx(3300 - driven * 1e3)


# Waveform and log files

@pytest.fixture(scope="module")
def junction_run(tmp_path_factory):
    """A one-device run at tt: a lone hv NMOS and PMOS, each with drain, gate and source forward-biased
    by 0.3 V against a body at 0 V"""
    folder = tmp_path_factory.mktemp("junction")
    tt = corners.load()["tt"]
    deck = "\n".join([
        "* lone junctions forward-biased by 0.3 V",
        tt.models(), f".temp {tt.temp:g}",
        ".subckt case_junction D VDD VSS",
        "XN D D D VSS sg13_hv_nmos w=1u l=0.6u",
        "XP D D D VDD sg13_hv_pmos w=1u l=0.5u",
        ".ends case_junction",
        "v_n n 0 -0.3", "v_p p 0 0.3", "v_nbody nbody 0 0", "v_pbody pbody 0 0",
        "x1 n 0 nbody case_junction", "x2 p pbody 0 case_junction",
        f".option abstol={bsinv.LEAKAGE_ABSTOL:g}",
        ".control", "save all @n.x1.xn.nsg13_hv_nmos[ibe] @n.x2.xp.nsg13_hv_pmos[ibe]", "op", "write run.raw",
        ".endc", ".end", ""])
    print("running the lone junctions at tt")
    spice.run(folder, deck)
    return folder


RAW_NAMES = ["i(@n.x1.xn.nsg13_hv_nmos[ibe])", "i(@n.x2.xp.nsg13_hv_pmos[ibe])", "i(v_nbody)", "i(v_pbody)"]


def test_raw_file_reads(junction_run):
    found = bsinv.read_raw(junction_run / "run.raw", RAW_NAMES)
    assert all(len(found[name]) == 1 for name in RAW_NAMES)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="run.raw is missing"):
        bsinv.read_raw(tmp_path / "run.raw", RAW_NAMES)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-4], "bytes of values"),
    (lambda data: data.replace(b"No. Points: 1", b"No. Points: x"), "no variable or point count"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "no binary raw file"),
    (lambda data: data.replace(b"i(v_pbody)", b"i(v_qbody)"), "lacks 1 vectors"),
    (lambda data: data[:data.index(b"\t1\t")] + b"\tone" + data[data.index(b"\t1\t") + 2:], "garbled variable line"),
])
def test_garbled_raw_file_fails(junction_run, tmp_path, damage, message):
    path = tmp_path / "run.raw"
    path.write_bytes(damage((junction_run / "run.raw").read_bytes()))
    with pytest.raises(BenchError, match=message):
        bsinv.read_raw(path, RAW_NAMES)


def test_log_reads(junction_run):
    assert "No. of Data Rows" in bsinv.read_log(junction_run)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="run.log is missing"):
        bsinv.read_log(tmp_path)


@pytest.mark.parametrize("note, message", [
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "fell back to a transient"),
    ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n", "gmin or source stepping"),
])
def test_log_of_a_failed_operating_point_fails(junction_run, tmp_path, note, message):
    (tmp_path / "run.log").write_text(note + (junction_run / "run.log").read_text())
    with pytest.raises(BenchError, match=message):
        bsinv.read_log(tmp_path)


def test_log_without_an_analysis_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * case\n")
    with pytest.raises(BenchError, match="shows no finished analysis"):
        bsinv.read_log(tmp_path)


# Second calculations

def test_forward_current_is_the_lone_junction_current(junction_run):
    # Compares the body current ibe of each lone device with the forward current of its own body
    # source, which carries nothing but that device's two forward junctions. The NMOS's forward
    # current flows into its body and the PMOS's out of it, yet both report a positive ibe.
    found = bsinv.read_raw(junction_run / "run.raw", RAW_NAMES)
    for name, forward in (("i(@n.x1.xn.nsg13_hv_nmos[ibe])", -found["i(v_nbody)"][0]),
                          ("i(@n.x2.xp.nsg13_hv_pmos[ibe])", found["i(v_pbody)"][0])):
        print(f"{name} {found[name][0]:.5g} A, forward current of the body source {forward:.5g} A")
        assert forward > 0 and found[name][0] == pytest.approx(forward, rel=0.01)

    # Check that the bench reads both as forward currents
    parts = [Instance("x1", Subcircuit("case", (), (Device("xn", "n", "D", "D", "D", "VSS"),), (), frozenset()),
                      {"VDD": "vdd"}),
             Instance("x2", Subcircuit("case", (), (Device("xp", "p", "D", "D", "D", "VDD"),), (), frozenset()),
                      {"VDD": "vdd"})]
    vectors = {**found, "v(vdd)": numpy.array([0.0])}
    readings = bsinv.forward_currents(vectors, parts, "lone")
    assert [reading.value for reading in readings] == [pytest.approx(-found["i(v_nbody)"][0]),
                                                       pytest.approx(found["i(v_pbody)"][0])]
    assert all(reading.value > 0 for reading in readings)


def bench_setting(folder, vdd=None, temp=None):
    tt = corners.load()["tt"]
    vdd = tt.vdd if vdd is None else vdd
    temp = tt.temp if temp is None else temp
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", tt.models(), f".temp {temp:g}", f".param vdd={vdd:g}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in SCHEMATICS))
    return Setting(name="tt", vdd=vdd, temp=temp, header=header), netlist


def bench_run(folder, name, netlist_text=None, vdd=None, options=None, temp=None):
    """One run of the bench at tt, on the schematic unless another netlist is given, at the
    corner's VDD and temperature or others, with the bench's options or others, and its waveforms"""
    corner, netlist = bench_setting(folder, vdd, temp)
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    text = netlist.read_text()
    window = cells.window(bsinv.BSINV)
    item = run_named(name)
    cell, driver, chain_cells = bsinv.bench_cells(text, [item])
    used = netlist
    if item.kind == "op":
        used = folder / "cells_dc.spice"
        used.write_text(bsinv.without_capacitors(text))
    deck, names = bsinv.deck(item, corner, used, cell, driver, window, chain_cells)
    if options is not None:
        deck = deck.replace(f".option {bsinv.OPERATING_OPTIONS}\n", f".option {options}\n")
    print(f"running {name} at tt, {corner.vdd:g} V and {corner.temp:g} C")
    bsinv.simulate((folder / name, deck))
    parts = bsinv.instances(cell, driver, item.buffered)[-2:]
    return bsinv.read_raw(folder / name / "run.raw", names), parts, window.rails(corner.vdd)


def test_hold_is_y_from_the_operating_point(tmp_path):
    # Compares the bench's hold share with A at VDD against Y printed by a plain operating point of
    # the same deck, by (middle - Y) / (w / 2)
    vectors, _, (vbl, vbh) = bench_run(tmp_path, "op_vdd")
    log = (tmp_path / "op_vdd" / "run.sp").read_text().replace("write run.raw", "set numdgt=12\nprint v(y1)")
    text = spice.run(tmp_path / "printed", log)
    level = spice.results(text, ["v(y1)"])["v(y1)"]
    expected = ((vbl + vbh) / 2 - level) / ((vbh - vbl) / 2) * 100
    (reading,) = bsinv.hold_shares({"Y": (float(vectors["v(y1)"][0]), False)}, vbl, vbh)
    print(f"Y {level:.9g} V, hold by hand {expected:.6g} %, by the bench {reading.value:.6g} %")
    assert reading.value == pytest.approx(expected, abs=1e-6)


def test_junction_margin_by_the_peak_boost(tmp_path):
    # Compares the least margin of the first cell's boost nodes on the 10 MHz run with the hand
    # figure from the peak boost. NN falls to VBL - beta w and NP rises to VBH + beta w, so their
    # margins are VBL - beta w and VDD - VBH - beta w; with this window both VBL and VDD - VBH
    # exceed w, which turns the plan's (1 - beta) w into these.
    vectors, parts, (vbl, vbh) = bench_run(tmp_path, "switch_10MHz")
    vdd, width = corners.load()["tt"].vdd, vbh - vbl
    beta_np = (vectors["v(x1.np)"].max() - vbh) / width
    beta_nn = (vbl - vectors["v(x1.nn)"].min()) / width
    expected = min(vdd - vbh - beta_np * width, vbl - beta_nn * width)
    found = [reading for reading in bsinv.junction_margins(vectors, parts[:1], "switch_10MHz")
             if re.match(r"n[pn] of", reading.where)]
    pick = bsinv.least(found)
    print(f"peak beta {beta_np:.4f} on np and {beta_nn:.4f} on nn, margin by hand {expected * 1e3:.2f} mV, "
          f"by the bench {pick.value * 1e3:.2f} mV from {pick.where}")
    assert pick.value == pytest.approx(expected, abs=1e-6)


def test_driven_oxide_is_the_overshoot_of_a(tmp_path):
    # Compares the oxide of MN2_PRE in the first cell, gate on A to body on VSS at 0 V, with A's
    # highest level behind the fastest slew, read by hand from the same waveform
    vectors, parts, _ = bench_run(tmp_path, "driven_fastest_slew")
    vdd = corners.load()["tt"].vdd
    peak = float(vectors["v(a)"].max())
    (reading,) = [reading for reading in bsinv.oxide_peaks(vectors, parts, "driven_fastest_slew")
                  if reading.where.startswith("gate to body of xmn2_pre in x1,")]
    print(f"A peaks {(peak - vdd) * 1e3:.1f} mV above VDD, the bench reads {reading.value:.6g} V from {reading.where}")
    assert peak > vdd and reading.value == pytest.approx(peak, abs=1e-9)


# PSP's self-capacitance of each terminal
SELF_CAPACITANCE = {"drain": "cdd", "gate": "cgg", "source": "css"}


def netlist_of(view):
    """The bench's cells as the schematics give them, or as signoff extract wrote them"""
    if view == "schematic":
        return None
    return "\n".join(extracted(name).read_text() for name in (bsinv.BSINV, bsinv.DRIVER, *bsinv.CHAIN_CELLS))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="CB / (CB + CPT) gives 98.9 % on the schematic and 96.6 % on the extracted cell at tt, "
                          "where the bench reads 88.7 % and 86.8 % on NP where Y first falls. At that moment drive "
                          "has swung 94.4 % and 94.6 % of the window, and even at its peak, with drive's swing "
                          "complete, NP reaches only 91.0 % and 89.0 %, so charge leaves NP during the edge, which "
                          "the divider leaves out")
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_boost_by_the_capacitive_divider(tmp_path, view):
    # Compares NP's boost where the first cell's Y falls, on the 10 MHz run, with CB / (CB + CPT).
    # CB is the kit's model of the MIM from NP to drive, with any wiring from NP or NB to drive.
    # CPT is the rest of the capacitance on NP and on NB, which MP2 joins to NP during the boost:
    # each transistor terminal's self-capacitance at the operating point with A low, and each other
    # capacitor of the netlist on either net, but those between the two, which the join shorts.
    vectors, parts, (vbl, vbh) = bench_run(tmp_path, "switch_10MHz", netlist_of(view))
    falling = [reading.value for reading in bsinv.boosts(vectors, parts[0], vbl, vbh, corners.load()["tt"].vdd, "switch_10MHz")
               if reading.where.startswith("np")]
    cell = parts[0].cell
    nets = {"np", "nb"}
    (mim,) = [name for name, plus, minus in cell.capacitors if {plus, minus} == {"np", "drive"}]
    model = f"@c.x1.{mim}.c1[capacitance]"
    terms = [f"@n.x1.{device.name}.n{device.model()}[{SELF_CAPACITANCE[role]}]" for device in cell.devices
             for role in ("drain", "gate", "source") if getattr(device, role) in nets]
    deck = (tmp_path / "switch_10MHz" / "run.sp").read_text()
    deck = re.sub(r"(?m)^tran .*$", "op", deck).replace("write run.raw", "\n".join(
        ["set numdgt=12", *(f"print {term}" for term in terms), f"print {model}"]))
    text = spice.run(tmp_path / "capacitance", deck)
    printed = dict(re.findall(r"(?m)^(@\S+) = (\S+)$", text))
    values = {term: float(printed[term]) for term in terms + [model]}
    wires = [(set(words[1:3]), float(words[3])) for words in (line.split() for line in cell_lines(tmp_path))
             if words[0][0] in "cC" and nets & set(words[1:3])]
    boost = values.pop(model) + sum(value for pair, value in wires if "drive" in pair)
    parasitic = sum(values.values()) + sum(value for pair, value in wires if "drive" not in pair and not pair <= nets)
    expected = boost / (boost + parasitic) * 100
    print(f"{view}: CB {boost * 1e15:.2f} fF, CPT {parasitic * 1e15:.2f} fF, divider {expected:.2f} %, "
          f"bench {min(falling):.2f} % on NP")
    assert min(falling) == pytest.approx(expected, rel=0.1)


def test_operating_point_converges_at_another_vdd(tmp_path):
    # Solves A at VDD on the extracted cells at tt and 3.25 V, where ngspice's default solver
    # needed a fallback
    vectors, _, (vbl, vbh) = bench_run(tmp_path, "op_vdd", netlist_of("extracted"), vdd=3.25)
    assert float(vectors["v(y1)"][0]) == pytest.approx(vbl, abs=1e-3)
    assert float(vectors["v(y2)"][0]) == pytest.approx(vbh, abs=1e-3)


def test_operating_point_with_the_default_solver_fails(tmp_path):
    # Drops KLU from the same run, whose fallback the bench must refuse
    options = bsinv.OPERATING_OPTIONS.replace(" klu", "")
    assert options != bsinv.OPERATING_OPTIONS
    with pytest.raises(BenchError, match="gmin or source stepping"):
        bench_run(tmp_path, "op_vdd", netlist_of("extracted"), vdd=3.25, options=options)


def test_driven_run_starts_where_a_fine_print_step_stopped(tmp_path):
    # Runs the extracted cells at tt, 3.19 V and -40 C, where this run stopped on its first steps
    # with a print step of 2 ps
    vectors, _, _ = bench_run(tmp_path, "driven_dly4", netlist_of("extracted"), vdd=3.19, temp=-40)
    assert float(vectors["time"][-1]) == pytest.approx(bsinv.stop_time(driven_run("dly4")))
    assert float(vectors["v(a)"].max()) > 3.19


def cell_lines(folder):
    """Lines of crawl_bsinv_1 in the bench's netlist"""
    text = (folder / "cells.spice").read_text()
    start = text.index(f".subckt {bsinv.BSINV}")
    return [line for line in text[start:text.index(".ends", start)].splitlines()[1:] if line.strip()]


# The bench command

def bench_environment(folder):
    corner, netlist = bench_setting(folder)
    run = folder / "run"
    run.mkdir(exist_ok=True)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}",
            "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(corner.header), "SIGNOFF_NETLIST": str(netlist)}


def figure_lines(text):
    return re.findall(r"^\w+ = \S+$", text, re.M)


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_bench_without_a_variable_fails(tmp_path, capsys, unset):
    environment = bench_environment(tmp_path)
    del environment[unset]
    assert bsinv.main(environment) == 1
    out, err = capsys.readouterr()
    assert f"{unset} not set" in err and not figure_lines(out)


def test_bench_without_the_driver_fails(tmp_path, capsys):
    environment = bench_environment(tmp_path)
    Path(environment["SIGNOFF_NETLIST"]).write_text(SCHEMATICS[0].read_text())
    assert bsinv.main(environment) == 1
    out, err = capsys.readouterr()
    assert "defines crawl_buf_1 0 times" in err and not figure_lines(out)


def test_bench_without_a_chain_cell_fails(tmp_path, capsys):
    environment = bench_environment(tmp_path)
    Path(environment["SIGNOFF_NETLIST"]).write_text(
        "\n".join(path.read_text() for path in SCHEMATICS if "crawl_dly4_1" not in path.name))
    assert bsinv.main(environment) == 1
    out, err = capsys.readouterr()
    assert "defines crawl_dly4_1 0 times" in err and not figure_lines(out)


def test_bench_refuses_an_unknown_device(tmp_path, capsys):
    # Give the output stage's NMOS a model that the kit lacks
    environment = bench_environment(tmp_path)
    netlist = Path(environment["SIGNOFF_NETLIST"])
    netlist.write_text(netlist.read_text().replace("XMND Y nb VBL VSS sg13_hv_nmos", "XMND Y nb VBL VSS nokit_nmos"))
    assert bsinv.main(environment) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    assert "nokit_nmos" in err and not figure_lines(out)


@pytest.mark.parametrize("a_high", [False, True])
def test_state_levels_follow_the_description(a_high):
    levels = bsinv.state_levels(a_high, 1.0, 2.0)
    print("levels with A", int(a_high), levels)
    follows_a = {"drive": 2.0, "nb": 2.0} if a_high else {"drive": 1.0, "nb": 1.0}
    against_a = {"inverted": 1.0, "pre_nb": 1.0, "Y": 1.0} if a_high else {"inverted": 2.0, "pre_nb": 2.0, "Y": 2.0}
    assert levels == {**follows_a, **against_a, "pre_np": 2.0, "np": 2.0, "pre_nn": 1.0, "nn": 1.0}
