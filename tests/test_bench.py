# Stress bench runner tests

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from nodal_slice.simulate import bench, spice, stress

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "benches"
STAND_IN = CASES / "follower_inverter.spice"
SHORT_DECK = CASES / "short_rise.sp"

DECK = """* title line of the deck
vdd vdd 0 {vdd}
xdut a y vdd 0 fsinv_x4
.control
tran 1p 1n 0 50p
print t_rise50
.endc
.end
"""
CONTROL = ["set wr_vecnames", "wrdata stress.data v(y)"]

# Plain reference: V_on 0.7 V, every threshold 0.6 V
REFERENCE = stress.Reference("tt", 3.3, 25.0, {"1": 0.7, "2": 0.7},
                             {"n:4.5e-07": [[0.0, 0.6], [4.0, 0.6]], "p:4.5e-07": [[0.0, 0.6], [4.0, 0.6]]})


def signoff_env(monkeypatch, tmp_path, netlist):
    """The variables that signoff sets for a command bench at tt."""
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corners()["tt"]))
    values = {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
              "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_HBT": "typ", "SIGNOFF_RES": "typ",
              "SIGNOFF_CAP": "typ", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25"}
    for key, value in values.items():
        monkeypatch.setenv(key, str(value))


def fake_simulator(monkeypatch, log, waveform_rows):
    """Replace both ngspice runs: a fixed reference, and a log with written waveforms."""
    monkeypatch.setattr(bench.stress, "reference", lambda corner, folder, inst=None: REFERENCE)

    def run(deck_text, folder, name="deck.sp"):
        folder = Path(folder)
        (folder / name).write_text(deck_text)
        (folder / "stress.data").write_text(waveform_rows(deck_text))
        return log

    monkeypatch.setattr(bench.spice, "run", run)


def steady_rows(deck_text, offset=None):
    """Every probe the deck asks for, held at 1 V over two samples, one of them moved if asked."""
    names = next(line for line in deck_text.splitlines() if line.startswith("wrdata")).split()[2:]
    rows = [" ".join(["time"] + names)]
    values = ["1.0" if name != (offset or ("", 0))[0] else f"{1.0 + offset[1]}" for name in names]
    for time in (0.0, 1e-9):
        rows.append(" ".join([f"{time:e}"] + values))
    return "\n".join(rows) + "\n"


# Compose the deck
CORNER = spice.Corner("tt", "tt", "typ", "typ", "typ", 3.3, 25.0)


def compose(text=DECK, name="swing"):
    inst = stress.instrument(STAND_IN.read_text(), "fsinv_x4")
    return bench.compose(text, CORNER, Path("/kit/header.spice"), [Path("/kit/io.spi")], inst, name)


def test_title_line_then_includes_then_body():
    print("composing a deck with a header and a fixture")
    text = compose()[0].text().splitlines()
    assert text[:6] == ["* title line of the deck", ".include /kit/header.spice", ".option klu", ".option trtol=1",
                        ".include /kit/io.spi", ""]
    assert text[6] == "vdd vdd 0 {vdd}"


def test_stress_lines_go_after_the_tran_and_before_endc():
    print("composing the .control block")
    built, where = compose()
    text = built.text().splitlines()
    endc = text.index(".endc")
    assert text[endc - 1].startswith("wrdata stress.data v(xdut.stress_c1)")
    assert text.index("tran 1p 1n 0 50p") < endc - 1
    assert text[-1] == ".end" and list(where) == ["xdut"]


def test_fast_step_solves_with_sparse():
    print("composing fast_step")
    text = compose(name="fast_step")[0].text()
    assert ".option sparse" in text and ".option klu" not in text


@pytest.mark.parametrize("text, message", [
    (DECK.replace(".endc\n", ""), "endc"),
    (DECK + ".control\nprint x\n.endc\n", "control"),
    (DECK.replace("tran 1p 1n 0 50p\n", ""), "tran"),
    ("\n" + DECK, "title"),
    (DECK.replace("tran 1p 1n 0 50p", "tran 1p 1n 0 60p"), "60p"),
    (DECK.replace("vdd vdd 0 {vdd}", ".option klu"), "builder writes"),
])
def test_garbled_decks_fail(text, message):
    print(f"composing a garbled deck ({message})")
    with pytest.raises(bench.BenchError, match=message):
        compose(text)[0].text()


def test_cell_is_the_one_subcircuit_the_deck_calls():
    print("finding the cell of a deck")
    netlist = STAND_IN.read_text()
    assert bench.cell_of(DECK, netlist) == "fsinv_x4"
    with pytest.raises(bench.BenchError, match="0 subcircuits"):
        bench.cell_of(DECK.replace("fsinv_x4", "other"), netlist)


# Read the deck's figures
def test_printed_names_come_from_print_lines():
    print("reading the names a deck prints")
    deck = DECK.replace("print t_rise50", "print t_rise50 t_rise90\nprint vol_short")
    assert bench.printed(deck) == ["t_rise50", "t_rise90", "vol_short"]


def test_printed_expression_fails():
    print("reading a print line that holds an expression")
    with pytest.raises(bench.BenchError, match="expression"):
        bench.printed(DECK.replace("print t_rise50", "print v(y)"))


def test_deck_that_prints_nothing_fails():
    print("reading a deck without a print line")
    with pytest.raises(bench.BenchError, match="no figure"):
        bench.printed(DECK.replace("print t_rise50\n", ""))


def test_figures_are_read_by_name():
    print("reading two figures from a clean log")
    log = "t_rise50 = 3.0e-01\nt_rise90 = 8.25e-01\nother = 1\n"
    assert bench.deck_figures(log, ["t_rise50", "t_rise90"]) == {"t_rise50": 0.3, "t_rise90": 0.825}


def test_garbled_figure_fails():
    print("reading a log whose figure is not a number")
    with pytest.raises(bench.BenchError, match="t_rise90"):
        bench.deck_figures("t_rise50 = 0.3\nt_rise90 = 0.8.25\n", ["t_rise50", "t_rise90"])


def test_figure_printed_as_nan_fails():
    print("reading a log whose figure is nan")
    with pytest.raises(bench.BenchError, match="t_rise90"):
        bench.deck_figures("t_rise50 = 0.3\nt_rise90 = nan\n", ["t_rise50", "t_rise90"])


def test_missing_figure_fails():
    print("reading a log that lacks one printed figure")
    with pytest.raises(bench.BenchError, match="t_rise90"):
        bench.deck_figures("t_rise50 = 0.3\n", ["t_rise50", "t_rise90"])


def test_failed_measure_fails():
    print("reading a log with a failed measure")
    with pytest.raises(spice.SpiceError):
        bench.deck_figures("meas tran t90 when v(y)=2.97 rise=1 failed!\nt_rise90 = 0.8\n", ["t_rise90"])


# Check the probe leads
def test_lead_off_its_net_fails_the_run(monkeypatch, tmp_path, capsys):
    print("running with a private collector node 0.33 V off its net")
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    fake_simulator(monkeypatch, "t_rise50 = 0.25\n",
                   lambda text: steady_rows(text, ("v(xdut.stress_c1)", -0.33)))
    assert bench.main([str(SHORT_DECK)]) == 1
    assert "off net" in capsys.readouterr().err


# Run through main with the simulator replaced
def test_signoff_run_prints_deck_and_stress_figures(monkeypatch, tmp_path, capsys):
    print("running main as signoff would, with a fake simulator")
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    fake_simulator(monkeypatch, "t_rise50 = 0.25\n", steady_rows)
    assert bench.main([str(SHORT_DECK)]) == 0
    out = capsys.readouterr().out
    assert "t_rise50 = 0.25" in out
    assert "stress_vce_unshunted = 0" in out
    record = json.loads((tmp_path / "run" / "stress.json").read_text())
    assert record["devices"][0]["device"] == "XQ1"
    assert not (tmp_path / "run" / "stress.data").exists()


def test_missing_signoff_netlist_fails(monkeypatch, tmp_path, capsys):
    print("running main with $SIGNOFF_NETLIST pointing at no file")
    signoff_env(monkeypatch, tmp_path, tmp_path / "absent.spice")
    fake_simulator(monkeypatch, "t_rise50 = 0.25\n", steady_rows)
    assert bench.main([str(SHORT_DECK)]) == 1
    assert "netlist missing" in capsys.readouterr().err


def test_unset_signoff_netlist_fails(monkeypatch, tmp_path, capsys):
    print("running main with $SIGNOFF_NETLIST unset")
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    fake_simulator(monkeypatch, "t_rise50 = 0.25\n", steady_rows)
    assert bench.main([str(SHORT_DECK)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_garbled_signoff_supply_fails(monkeypatch, tmp_path):
    print("running main with a garbled $SIGNOFF_VDD")
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    fake_simulator(monkeypatch, "t_rise50 = 0.25\n", steady_rows)
    assert bench.main([str(SHORT_DECK)]) == 1


def test_deck_without_the_cell_fails(monkeypatch, tmp_path, capsys):
    print("running a deck that instantiates no fsinv_x4")
    deck = tmp_path / "no_cell.sp"
    deck.write_text(DECK.replace("xdut a y vdd 0 fsinv_x4", "rload y 0 1k"))
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    fake_simulator(monkeypatch, "t_rise50 = 0.25\n", steady_rows)
    assert bench.main([str(deck)]) == 1
    assert "instantiates 0 subcircuits" in capsys.readouterr().err


def test_garbled_stress_data_fails(monkeypatch, tmp_path, capsys):
    print("running with a stress waveform file that holds text in a sample")
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    fake_simulator(monkeypatch, "t_rise50 = 0.25\n", lambda text: steady_rows(text).replace("1.0", "x", 1))
    assert bench.main([str(SHORT_DECK)]) == 1
    assert "garbled" in capsys.readouterr().err
    assert (tmp_path / "run" / "stress.data").exists()


def test_ngspice_error_fails(monkeypatch, tmp_path):
    print("running with a log that reports an aborted transient")
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    fake_simulator(monkeypatch, "t_rise50 = 0.25\ntran simulation(s) aborted\n", steady_rows)
    assert bench.main([str(SHORT_DECK)]) == 1


def test_missing_figure_in_run_fails(monkeypatch, tmp_path, capsys):
    print("running with a log that lacks the deck's figure")
    signoff_env(monkeypatch, tmp_path, STAND_IN)
    fake_simulator(monkeypatch, "vsupply = 3.3\n", steady_rows)
    assert bench.main([str(SHORT_DECK)]) == 1
    assert "t_rise50" in capsys.readouterr().err


# Run ngspice once on the stand-in
def test_short_run_on_a_stand_in(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print("running short_rise.sp on the stand-in at tt")
    folder = tmp_path / "run"
    code = bench.main([str(SHORT_DECK), "--corner", "tt", "--netlist", str(STAND_IN), "--folder", str(folder)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    found = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert 0.0 < float(found["t_rise50"]) < 0.8
    assert float(found["stress_ic"]) > 0.0
    record = json.loads((folder / "stress.json").read_text())
    assert [item["instance"] for item in record["devices"]] == ["xdut"]
    assert np.isfinite(record["figures"]["stress_vce_unshunted"])


def test_layout_bound_of_a_netlist_without_the_flag_fails(tmp_path, capsys):
    print("running the stand-in, which has no pre_layout flag, at its layout bound")
    folder = tmp_path / "run"
    code = bench.main([str(SHORT_DECK), "--corner", "tt", "--netlist", str(STAND_IN), "--folder", str(folder),
                       "--layout-bound"])
    assert code == 1
    assert "pre_layout" in capsys.readouterr().err
