# Netlist intake and build outputs

import shutil
from pathlib import Path

import pytest

from nodal_slice import build, netlist
from nodal_slice.views import install

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ROUTER = CASES / "router"
INTAKE = CASES / "intake"

ENTRY = '\n[{name}]\ninputs = ["A"]\noutputs = ["Y"]\nfunction = {{ Y = "!A" }}\n'


def case_folder(tmp_path, names=("n_drain_rail",)):
    """A netlist folder of router cases with their entries and a configuration listing them."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in names:
        for suffix in (".spice", ".currents.toml"):
            shutil.copyfile(ROUTER / f"{name}{suffix}", folder / f"{name}{suffix}")
    (folder / "cells.toml").write_text("".join(ENTRY.format(name=name) for name in names))
    config = tmp_path / "signoff.toml"
    config.write_text(f"[library]\ncells = {list(names)!r}\n".replace("'", '"'))
    return folder, config


# Netlists as the kit writes them
def test_kit_style_netlist_is_read():
    print("MOS with ad, as, pd and ps, a net Z$1 and end-of-line comments")
    cell = netlist.read(INTAKE / "kit_style.spice")
    assert [device.pins["S"] for device in cell.devices[:1]] == ["Z$1"]
    assert cell.devices[1].pins["D"] == "Z$1"
    assert cell.devices[2].params == {"w": 2.0, "l": 0.45, "ng": 1, "m": 1}
    assert cell.devices[3].pins["B"] == "IOVDD"


@pytest.mark.parametrize("line, kept", [
    ("XM1 Z$1 A B C m $ note", "XM1 Z$1 A B C m "),
    ("XM1 A B,$note", "XM1 A B,"),
    ("XM1 A B ; note", "XM1 A B "),
    ("XM1 A B // note", "XM1 A B "),
    ("XM1 A$B$C", "XM1 A$B$C"),
])
def test_end_of_line_comments_as_ngspice_reads_them(line, kept):
    assert netlist.strip_comment(line) == kept


@pytest.mark.parametrize("old, new", [("ad=3.8e-13", "ad=-1e-13"), ("pd=2.38e-06", "pd=fast"),
                                      ("ad=3.8e-13", "nrd=1")])
def test_garbled_or_unknown_diffusion_parameter_fails(tmp_path, old, new):
    path = tmp_path / "kit_style.spice"
    path.write_text((INTAKE / "kit_style.spice").read_text().replace(old, new, 1))
    with pytest.raises(netlist.NetlistError):
        netlist.read(path)


# Supply names
def test_supply_ports_other_than_the_rails_stop_the_build(tmp_path, capsys):
    print("a cell with VDD and VSS")
    out = tmp_path / "build"
    assert build.main(["--netlists", str(INTAKE / "vdd_vss"), "--config", str(INTAKE / "vdd_vss" / "signoff.toml"),
                       "--out", str(out), "--layout-only"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "inv_vdd.spice" in message and "no port IOVSS or IOVDD" in message
    assert "VDD, VSS" in message and "IOVSS and IOVDD" in message
    assert not out.exists()


# One cell, four places
def test_consistent_folder_passes(tmp_path):
    folder, config = case_folder(tmp_path)
    build.intake(folder, {"n_drain_rail": {"inputs": ["A"], "outputs": ["Y"]}}, config)


@pytest.mark.parametrize("change, found", [
    ("netlist without entry", "no entry for extra"),
    ("entry without netlist", "extra has no netlist"),
    ("port dropped", "pin A of n_drain_rail is not a port"),
    ("port added", "port B of n_drain_rail is neither an input nor an output"),
    ("configuration short", "n_drain_rail is not among the cells of"),
    ("configuration long", "extra is not in"),
])
def test_disagreeing_places_stop_the_build(tmp_path, capsys, change, found):
    print(change)
    folder, config = case_folder(tmp_path)
    entries = folder / "cells.toml"
    source = folder / "n_drain_rail.spice"
    if change == "netlist without entry":
        shutil.copyfile(source, folder / "extra.spice")
    elif change == "entry without netlist":
        entries.write_text(entries.read_text() + ENTRY.format(name="extra"))
    elif change == "port dropped":
        source.write_text(source.read_text().replace(".subckt n_drain_rail A Y", ".subckt n_drain_rail Y"))
    elif change == "port added":
        source.write_text(source.read_text().replace(".subckt n_drain_rail A Y", ".subckt n_drain_rail A B Y"))
    elif change == "configuration short":
        config.write_text("[library]\ncells = []\n")
    else:
        config.write_text('[library]\ncells = ["n_drain_rail", "extra"]\n')
    out = tmp_path / "build"
    assert build.main(["--root", str(ROOT), "--netlists", str(folder), "--config", str(config),
                       "--out", str(out), "--layout-only"]) == 1
    message = capsys.readouterr().err
    print(message)
    assert found in message
    assert not out.exists()


def test_missing_configuration_list_fails(tmp_path):
    folder, config = case_folder(tmp_path)
    config.write_text("[library]\n")
    with pytest.raises(build.BuildError, match="no \\[library\\] cells list"):
        build.intake(folder, {"n_drain_rail": {"inputs": ["A"], "outputs": ["Y"]}}, config)


# No mixed builds
@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    """The same case built twice, once beside a cell that fails, with stale files of that cell in place."""
    base = tmp_path_factory.mktemp("builds")
    folder, config = case_folder(base, ("n_drain_rail", "p_drain_rail"))
    (folder / "p_drain_rail.currents.toml").unlink()
    outs = [base / "first", base / "second"]
    stale = build.views(outs[0], "p_drain_rail")
    for path in stale.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")
    codes = [build.main(["--root", str(ROOT), "--netlists", str(folder), "--config", str(config), "--out", str(out),
                         "--layout-only", "n_drain_rail", "p_drain_rail"]) for out in outs]
    return outs, codes


def test_failing_cell_leaves_none_of_its_files(two_builds):
    outs, codes = two_builds
    assert codes == [1, 1]
    for path in build.views(outs[0], "p_drain_rail").values():
        assert not path.exists(), path
    assert not list(outs[0].rglob("*" + build.PART))
    built = build.views(outs[0], "n_drain_rail")
    assert built["gds"].is_file() and built["lef"].is_file() and built["report"].is_file()


def test_two_builds_are_equal_byte_for_byte(two_builds):
    outs, _ = two_builds
    first, second = (build.views(out, "n_drain_rail")["gds"].read_bytes() for out in outs)
    assert first == second


def test_crash_of_one_cell_leaves_none_of_its_files(tmp_path, monkeypatch, capsys):
    print("a cell whose synthesis crashes, with stale files of it in place")
    folder, config = case_folder(tmp_path)
    out = tmp_path / "build"
    for path in build.views(out, "n_drain_rail").values():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")

    def crash(*arguments, **options):
        raise ValueError("planted crash")
    monkeypatch.setattr(build, "synthesise", crash)
    assert build.main(["--root", str(ROOT), "--netlists", str(folder), "--config", str(config), "--out", str(out),
                       "--layout-only"]) == 1
    message = capsys.readouterr().err
    assert "n_drain_rail: crashed" in message and "planted crash" in message
    for path in build.views(out, "n_drain_rail").values():
        assert not path.exists(), path


# A cell that calls another .subckt
def test_hierarchical_cell_is_laid_out_flat(tmp_path):
    print("laying out buf_hier, one inv_unit called twice")
    result = build.synthesise("buf_hier", ROOT, CASES / "hierarchy")
    names = sorted(device.name for device in result.cell.devices)
    print(build.report(result))
    assert names == ["XI1_XMN", "XI1_XMP", "XI2_XMN", "XI2_XMP"]
    assert result.depth > 0 and set(result.routing.pins) == {"A", "Y"}
    assert result.depth <= result.baseline_depth
    build.write_gds(result, tmp_path / "buf_hier.gds")
    assert (tmp_path / "buf_hier.gds").stat().st_size > 0


# A cell without a Liberty
def test_cell_without_a_liberty_stops_the_build_with_the_command(tmp_path, monkeypatch, capsys):
    print("a full build of a router case, which the committed Liberty does not hold")
    folder, config = case_folder(tmp_path)
    monkeypatch.setattr(build, "lay_out_safely", lambda *arguments: ("laid out", None))
    assert build.main(["--root", str(ROOT), "--netlists", str(folder), "--config", str(config),
                       "--out", str(tmp_path / "build")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "n_drain_rail: no Verilog model" in message and build.NEW_CELL_COMMAND in message


def test_missing_liberty_stops_the_build_with_the_command(tmp_path, capsys):
    print("a full build under a root with no committed Liberty")
    folder, config = case_folder(tmp_path)
    assert build.main(["--root", str(tmp_path), "--netlists", str(folder), "--config", str(config),
                       "--out", str(tmp_path / "build")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "Liberty" in message and f"run {build.NEW_CELL_COMMAND}" in message
    assert not (tmp_path / "build").exists()


# Views of listed cells only
def test_views_install_copies_listed_cells_and_drops_others(tmp_path):
    root = tmp_path
    (root / "cells").mkdir()
    (root / "cells" / "cells.toml").write_text(ENTRY.format(name="a"))
    for folder, suffix in (("lef", ".lef"), ("verilog", ".v")):
        (root / "build" / folder).mkdir(parents=True)
        (root / folder).mkdir()
        (root / "build" / folder / f"a{suffix}").write_text("new\n")
        (root / "build" / folder / f"b{suffix}").write_text("built, not listed\n")
        (root / folder / f"a{suffix}").write_text("old\n")
        (root / folder / f"c{suffix}").write_text("deleted cell\n")
    (root / "build" / "doc").mkdir()
    (root / "doc").mkdir()
    (root / "build" / "doc" / "template_values.rst").write_text("values\n")
    install.install(root)
    for folder, suffix in (("lef", ".lef"), ("verilog", ".v")):
        assert sorted(path.name for path in (root / folder).iterdir()) == [f"a{suffix}"]
        assert (root / folder / f"a{suffix}").read_text() == "new\n"


def test_views_install_without_a_built_view_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cells.toml").write_text(ENTRY.format(name="a"))
    with pytest.raises(install.InstallError, match="a.lef"):
        install.install(tmp_path)
