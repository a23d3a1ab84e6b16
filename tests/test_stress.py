# Stress record tests

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nodal_slice import kit
from nodal_slice.simulate import spice, stress

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "stress"
ROOT = HERE.parent
TIME = np.linspace(0, 1e-9, 11)

# Plain reference: V_on 0.7 V, every threshold 0.6 V
REFERENCE = stress.Reference("tt", 3.3, 25.0, {"1": 0.7, "2": 0.7},
                             {"n:4.5e-07": [[0.0, 0.6], [4.0, 0.6]], "p:4.5e-07": [[0.0, 0.6], [4.0, 0.6]]})


def load(name):
    return stress.instrument((CASES / f"{name}.spice").read_text(), name)


def waveforms(path, inst, where, values):
    """A wrdata file holding every probe, constant unless the test sets it."""
    names = stress.probes(inst, where)
    columns = [TIME]
    for name in names:
        value = values.get(name, 0.0)
        columns.append(value if isinstance(value, np.ndarray) else np.full(len(TIME), float(value)))
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.array(columns).T]
    path.write_text("\n".join(lines) + "\n")
    return path


def crowbar_record(tmp_path, w, vbe, vce, ic=2.1e-6):
    """The crowbar stage at one steady instant: gate W, VBE, VCE and IC set."""
    inst = load("crowbar")
    where = {"xdut": {"W": "w", "Y": "y", "IOVDD": "vdd", "IOVSS": "0"}}
    emitter = 3.3 - vce
    values = {"v(w)": w, "v(y)": emitter, "v(vdd)": 3.3, "v(xdut.x)": emitter + vbe,
              "v(xdut.stress_c1)": 3.3, "v(xdut.stress_b1)": emitter + vbe, "v(xdut.stress_e1)": emitter,
              "i(v.xdut.vstress_c1)": ic, "i(v.xdut.vstress_b1)": ic / 100}
    path = waveforms(tmp_path / "stress.data", inst, where, values)
    return stress.evaluate(path, inst, where, REFERENCE)


def missed(record):
    return {name for name, _, _ in record.misses()}


# Find chains
def test_crowbar_chain_runs_through_the_rail():
    print("finding the chains of the crowbar stage")
    inst = load("crowbar")
    found = inst.chains[("X", "Y")]
    assert [[device.name for device in chain] for chain in found] == [["XMN1", "XMN2"]]


def test_fsinv_x4_chains_include_both_shunt_devices():
    print("finding the chains of fsinv_x4")
    inst = stress.instrument((ROOT / "cells" / "fsinv_x4.spice").read_text(), "fsinv_x4")
    names = {tuple(device.name for device in chain) for chain in inst.chains[("X", "Y")]}
    assert ("XMN1",) in names and ("XMPS",) in names
    assert all(len(chain) <= stress.CHAIN_DEVICES for chain in names)


# Judge the crowbar case of the review
def test_crowbar_just_above_turn_on_is_flagged(tmp_path):
    print("crowbar: IC just above threshold, VCE just above BVCEO, rail chain on")
    record = crowbar_record(tmp_path, w=3.3, vbe=0.701, vce=1.41)
    assert record.figures()["stress_vce_unshunted"] == pytest.approx(1.41)
    assert "stress_vce_unshunted" in missed(record)
    assert record.figures()["stress_windows"] == 1


def test_crowbar_just_below_turn_on_is_shunted(tmp_path):
    print("crowbar: VBE just below turn-on, rail chain on")
    record = crowbar_record(tmp_path, w=3.3, vbe=0.699, vce=1.41)
    assert record.figures()["stress_vce_unshunted"] == 0.0
    assert record.figures()["stress_vce_shunted"] == pytest.approx(1.41)
    assert missed(record) == set()


def test_chain_off_is_unshunted_below_turn_on(tmp_path):
    print("crowbar: VBE below turn-on, chain off")
    record = crowbar_record(tmp_path, w=0.0, vbe=0.3, vce=1.41)
    assert "stress_vce_unshunted" in missed(record)


def test_weak_overdrive_does_not_shunt(tmp_path):
    print("crowbar: chain at 0.29 V overdrive")
    record = crowbar_record(tmp_path, w=0.6 + 0.29, vbe=0.3, vce=1.41)
    assert "stress_vce_unshunted" in missed(record)
    record = crowbar_record(tmp_path, w=0.6 + 0.31, vbe=0.3, vce=1.41)
    assert "stress_vce_unshunted" not in missed(record)


# Each limit, one step either side
@pytest.mark.parametrize("vce, fails", [(1.39, False), (1.41, True)])
def test_unshunted_vce_limit(tmp_path, vce, fails):
    print(f"unshunted VCE {vce} V")
    assert ("stress_vce_unshunted" in missed(crowbar_record(tmp_path, w=0.0, vbe=0.3, vce=vce))) == fails


@pytest.mark.parametrize("vce, fails", [(3.79, False), (3.81, True)])
def test_shunted_vce_limit(tmp_path, vce, fails):
    print(f"shunted VCE {vce} V")
    record = crowbar_record(tmp_path, w=3.3, vbe=0.5, vce=vce)
    assert ("stress_vce_shunted" in missed(record)) == fails
    assert "stress_vce_unshunted" not in missed(record)


@pytest.mark.parametrize("vbe, fails", [(-0.99, False), (-1.01, True)])
def test_reverse_vbe_limit(tmp_path, vbe, fails):
    print(f"VBE {vbe} V")
    record = crowbar_record(tmp_path, w=3.3, vbe=vbe, vce=1.0)
    assert ("stress_vbe_reverse" in missed(record)) == fails


@pytest.mark.parametrize("ic, fails", [(6.98e-3, False), (7.02e-3, True)])
def test_collector_current_limit_per_nx_unit(tmp_path, ic, fails):
    print(f"IC {ic * 1e3} mA at Nx = 2")
    record = crowbar_record(tmp_path, w=3.3, vbe=0.5, vce=1.0, ic=ic)
    assert ("stress_ic_nx" in missed(record)) == fails
    assert record.figures()["stress_ic_nx"] == pytest.approx(ic * 1e3 / 2)


def test_forward_vbe_gives_no_reverse_figure(tmp_path):
    print("VBE never reversed")
    assert crowbar_record(tmp_path, w=3.3, vbe=0.2, vce=1.0).figures()["stress_vbe_reverse"] == 0.0


# Worst of several devices, in both orders
def two_device_record(tmp_path, first, second):
    inst = load("two_followers")
    where = {"xdut": {"B": "b", "E1": "e1", "E2": "e2", "C": "c", "VSS": "0", "Z": "z"}}
    # One base 0.8 V above the higher emitter, so both devices conduct
    base = 3.3 - min(first[0], second[0]) + 0.8
    values = {"v(c)": 3.3, "v(z)": 3.3, "v(b)": base}
    for index, (vce, ic, ib) in ((1, first), (2, second)):
        values.update({f"v(xdut.stress_c{index})": 3.3, f"v(xdut.stress_e{index})": 3.3 - vce,
                       f"v(e{index})": 3.3 - vce, f"v(xdut.stress_b{index})": base,
                       f"i(v.xdut.vstress_c{index})": ic, f"i(v.xdut.vstress_b{index})": ib})
    path = waveforms(tmp_path / "stress.data", inst, where, values)
    return stress.evaluate(path, inst, where, REFERENCE)


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_device_in_either_order(tmp_path, order):
    print(f"larger figures on the {order} device")
    big, small = (3.0, 3e-3, -2e-4), (2.0, 4e-3, -1e-4)
    first, second = (big, small) if order == "first" else (small, big)
    found = two_device_record(tmp_path, first, second).figures()
    assert found["stress_vce_unshunted"] == pytest.approx(3.0)
    assert found["stress_ic"] == pytest.approx(4.0)
    # Nx = 2 on the first device and 1 on the second
    expected_nx = max(first[1] * 1e3 / 2, second[1] * 1e3 / 1)
    assert found["stress_ic_nx"] == pytest.approx(expected_nx)
    assert found["stress_ib_least"] == pytest.approx(-0.2)
    assert found["stress_ib_at_peak"] == pytest.approx(-0.2)


def test_time_over_bvceo_counts_the_flagged_samples(tmp_path):
    print("flagged for half the run")
    inst = load("follower")
    where = {"xdut": {"B": "b", "E": "e", "C": "c", "VSS": "0"}}
    vce = np.where(TIME <= 0.5e-9, 3.0, 1.0)
    values = {"v(xdut.stress_c1)": 3.3, "v(xdut.stress_e1)": 3.3 - vce, "v(xdut.stress_b1)": 3.3 - vce + 0.8,
              "v(c)": 3.3, "v(e)": 3.3 - vce, "v(b)": 3.3 - vce + 0.8}
    record = stress.evaluate(waveforms(tmp_path / "stress.data", inst, where, values), inst, where, REFERENCE)
    assert record.figures()["stress_t_over_bvceo"] == pytest.approx(0.55)
    assert record.figures()["stress_windows"] == 1


@pytest.mark.parametrize("gap, fails", [(0.0009, False), (0.0011, True)])
def test_lead_off_its_net_fails(tmp_path, gap, fails):
    print(f"collector lead {gap * 1e3} mV off IOVDD")
    inst = load("crowbar")
    where = {"xdut": {"W": "w", "Y": "y", "IOVDD": "vdd", "IOVSS": "0"}}
    values = {"v(vdd)": 3.3, "v(xdut.stress_c1)": 3.3 - gap}
    path = waveforms(tmp_path / "stress.data", inst, where, values)
    if fails:
        with pytest.raises(stress.StressError, match="lead c"):
            stress.evaluate(path, inst, where, REFERENCE)
    else:
        stress.evaluate(path, inst, where, REFERENCE)


# Missing or garbled input
def test_missing_waveforms_fail(tmp_path):
    print("no waveform file")
    inst = load("follower")
    where = {"xdut": {"B": "b", "E": "e", "C": "c", "VSS": "0"}}
    with pytest.raises(stress.StressError, match="missing"):
        stress.evaluate(tmp_path / "absent.data", inst, where, REFERENCE)


@pytest.mark.parametrize("damage", ["word", "nan", "short_row", "no_header", "backwards", "missing_vector"])
def test_garbled_waveforms_fail(tmp_path, damage):
    print(f"waveform file damaged: {damage}")
    inst = load("follower")
    where = {"xdut": {"B": "b", "E": "e", "C": "c", "VSS": "0"}}
    path = waveforms(tmp_path / "stress.data", inst, where, {})
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[3] = lines[3].replace(lines[3].split()[1], "abc", 1)
    elif damage == "nan":
        lines[3] = lines[3].replace(lines[3].split()[1], "nan", 1)
    elif damage == "short_row":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif damage == "no_header":
        lines = lines[1:]
    elif damage == "backwards":
        lines[2], lines[3] = lines[3], lines[2]
    elif damage == "missing_vector":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(stress.StressError):
        stress.evaluate(path, inst, where, REFERENCE)


# Rewrite the netlist
def test_instrument_changes_only_the_npn_lines():
    print("instrumenting fsinv_x4")
    text = (ROOT / "cells" / "fsinv_x4.spice").read_text()
    inst = stress.instrument(text, "fsinv_x4")
    original = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    added = [line for line in inst.text.splitlines() if line.strip() and not line.startswith("*")]
    kept = [line for line in original if not re.match(r"XQD?\d", line)]
    assert [line for line in added if not re.match(r"(XQD?\d|vstress_)", line)] == kept

    # Five drivers and four clamps, three leads each
    assert len([line for line in added if line.startswith("vstress_")]) == 3 * 9
    assert "XQ1 stress_c1 stress_b1 stress_e1 IOVSS npn13G2 Nx=2" in added


def test_instrumenting_twice_fails():
    print("instrumenting an instrumented netlist")
    inst = load("follower")
    with pytest.raises(stress.StressError, match="instrumented already"):
        stress.instrument(inst.text, "follower")


@pytest.mark.parametrize("text, message", [
    ("* t\n.subckt c A Y\nXM1 Y A 0 0 sg13_hv_nmos w=1u l=0.45u\n.ends c\n", "no npn13G2"),
    ("* t\n.subckt c A Y\nX1 Y A 0 someblock\nXQ1 Y A 0 0 npn13G2\n.ends c\n", "unknown device"),
    ("* t\n.subckt c A Y\nXQ1 Y A 0 0 npn13G2\n", "no complete"),
    ("* t\n.subckt c A Y\nXM1 Y A 0 0 sg13_hv_nmos w=1u\nXQ1 Y A 0 0 npn13G2\n.ends c\n", "without l="),
])
def test_bad_netlists_fail(text, message):
    print(f"netlist that must fail: {message}")
    with pytest.raises(stress.StressError, match=message):
        stress.instrument(text, "c")


def test_instances_need_the_cell_and_its_port_count():
    print("finding instances in decks")
    inst = load("follower")
    assert stress.instances("* t\nxa b e c 0 follower\n", inst) == {"xa": {"B": "b", "E": "e", "C": "c", "VSS": "0"}}
    with pytest.raises(stress.StressError, match="no instance"):
        stress.instances("* t\nxa b e c 0 other\n", inst)
    with pytest.raises(stress.StressError, match="nodes for"):
        stress.instances("* t\nxa b e 0 follower\n", inst)


# Against ngspice and hand calculations
def ngspice_needed():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def model_card():
    """IS, NF, XIS, EAIS and TNOM of the kit's npn13G2 card, IS for Nx = 1."""
    text = kit.ngspice_model("sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    card = text[text.index(".model npn13G2_NX_vbic"):]
    numbers = {}
    for name in ("nf", "xis", "eais", "tnom"):
        numbers[name] = float(re.search(rf"^\+\s*{name}\s*=\s*([-\d.eE+]+)", card, re.MULTILINE).group(1))
    base = re.search(r"^\+\s*is\s*=\s*'([-\d.eE+]+)\*\(Nx\*0\.25\)\*vbic_is'", card, re.MULTILINE)
    numbers["is"] = float(base.group(1)) * 0.25
    return numbers


def test_turn_on_voltage_matches_a_hand_calculation(tmp_path):
    ngspice_needed()
    corner = spice.corners()["tt"]
    print(f"V_on at {corner.tag} against the model card")
    card = model_card()
    kelvin, nominal = corner.temp + 273.15, card["tnom"] + 273.15
    thermal = 1.380649e-23 * kelvin / 1.602176634e-19
    ratio = kelvin / nominal
    saturation = card["is"] * (ratio ** card["xis"] * math.exp(-card["eais"] * (1 - ratio) / thermal)) ** (1 / card["nf"])
    hand = card["nf"] * thermal * math.log(stress.ON_CURRENT_PER_NX / saturation)
    found = stress.reference(corner, tmp_path).von["1"]
    print(f"V_on {found:.4f} V from the model, {hand:.4f} V by hand")
    assert found == pytest.approx(hand, abs=0.005)


def test_peak_collector_current_matches_c_dv_dt(tmp_path):
    ngspice_needed()
    corner = spice.corners()["tt"]
    print("follower driving 1 pF with a 1.25 V/ns base ramp")
    inst = load("follower")
    # Start the follower conducting through RL, so the ramp meets no turn-on delay
    body = ("vc c 0 3.3\nvb b 0 pwl(0 1 1n 1 3n 3.5 6n 3.5)\n"
            "xdut b e c 0 follower\ncl e 0 1p\nrl e 0 100k\n")
    deck = "* follower against C dV/dt\n" + spice.header(corner) + f".include {tmp_path / 'cell.spice'}\n" + body
    where = stress.instances(deck, inst)
    deck += ".control\ntran 1p 6n 0 5p\n" + stress.control(inst, where) + ".endc\n.end\n"
    (tmp_path / "cell.spice").write_text(inst.text)
    spice.run(deck, tmp_path)
    record = stress.evaluate(tmp_path / "stress.data", inst, where, stress.reference(corner, tmp_path, inst))
    # C dV/dt plus the RL current at the top of the ramp (VE about 3.5 V - 0.75 V)
    hand = (1e-12 * 2.5 / 2e-9 + (3.5 - 0.75) / 100e3) * 1e3
    print(f"peak IC {record.figures()['stress_ic']:.4f} mA, hand {hand:.4f} mA")
    assert record.figures()["stress_ic"] == pytest.approx(hand, rel=0.05)

    # No chain shunts the follower, so it is flagged from the start until VCE falls
    # to 1.4 V: VE = 1.9 V, with VBE at 1.28 mA from V_on (IC = 2 uA), NF VT ln(640)
    # and the emitter resistance of the card (14.3 Ohm at Nx = 2).
    vbe = 0.668 + 1.018 * 0.02569 * math.log(1.28e-3 / 2e-6) + 14.3 * 1.28e-3
    hand_over = 1.0 + (3.3 - 1.4 + vbe - 1.0) / 1.25
    print(f"time over BVCEO {record.figures()['stress_t_over_bvceo']:.3f} ns, hand {hand_over:.3f} ns")
    assert record.figures()["stress_t_over_bvceo"] == pytest.approx(hand_over, rel=0.05)
    assert record.figures()["stress_windows"] == 1


def test_instrumented_cell_behaves_as_the_original(tmp_path):
    ngspice_needed()
    corner = spice.corners()["tt"]
    print("fsinv_x4 schematic with and without stress probes")
    text = (ROOT / "cells" / "fsinv_x4.spice").read_text()
    inst = stress.instrument(text, "fsinv_x4")
    # One 0 V source in the shared base lead, for the sum of the five base currents
    shared = re.sub(r"^(XQ\d) IOVDD X ", r"\1 IOVDD XB ", text, flags=re.MULTILINE)
    shared = shared.replace(".ends fsinv_x4", "vbase X XB 0\n.ends fsinv_x4")
    body = "vdd vdd 0 {vdd}\nva a 0 pulse({vdd} 0 0.5n 50p 50p 1.5n 4n)\nxdut a y vdd 0 fsinv_x4\ncl y 0 0.5p\n"
    results = {}
    for name, netlist in (("plain", text), ("shared", shared), ("probed", inst.text)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cell.spice").write_text(netlist)
        probes = {"plain": "v(y)", "shared": "v(y) i(v.xdut.vbase)",
                  "probed": "v(y) " + " ".join(f"i(v.xdut.vstress_b{index})" for index in range(1, 6))}[name]
        deck = ("* instrumented against plain\n" + spice.header(corner) + ".include cell.spice\n" + body
                + f".control\ntran 1p 4n 0 5p\nset wr_singlescale\nset wr_vecnames\nwrdata out.data {probes}\n"
                + "linearize\n.endc\n.end\n")
        spice.run(deck, folder)
        data = np.loadtxt(folder / "out.data", skiprows=1)
        results[name] = data
    grid = results["plain"][:, 0]
    for name in ("shared", "probed"):
        again = np.interp(grid, results[name][:, 0], results[name][:, 1])
        assert np.max(np.abs(again - results["plain"][:, 1])) < 1e-3
    summed = np.sum(results["probed"][:, 2:7], axis=1)
    single = np.interp(results["probed"][:, 0], results["shared"][:, 0], results["shared"][:, 2])
    print(f"largest base current {np.max(np.abs(single)) * 1e3:.3f} mA")
    assert np.max(np.abs(summed - single)) < 0.02 * np.max(np.abs(single))


# Base current over a whole window
def test_window_that_starts_forward_and_reverses():
    print("base current forward at the start of a flagged window, reversed for its second half")
    time = np.linspace(0.0, 1e-9, 11)
    flag = np.array([False] + [True] * 9 + [False])
    vce = np.full(11, 2.0)
    vce[2] = 3.0
    vbe = np.full(11, 0.8)
    emitter = np.linspace(0.0, 3.0, 11)
    ic = np.full(11, 1e-3)
    ib = np.array([0.0, 5e-5, 5e-5, 5e-5, 5e-5, 0.0, -1e-4, -1e-4, -1e-4, -1e-4, 0.0])
    found = stress.windows(time, flag, vce, vbe, emitter, ic, ib)
    assert len(found) == 1
    window = found[0]
    assert window["edge"] == "rising"
    assert window["ib_least_ma"] == pytest.approx(-0.1)

    # Reversed from 0.6 ns to 0.9 ns, and half of each step at the ends
    assert window["ib_reversed_ns"] == pytest.approx(0.4)
    assert window["vce_peak"] == pytest.approx(3.0)
