# Cell names outside the package

from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "nodal_slice"
CELL = "fsinv_x4"

# Files allowed to name the cell
EXEMPT = set()


def naming(root, exempt):
    """Files under root, other than the exempt ones, that hold the cell name."""
    files = sorted(path for path in Path(root).rglob("*") if path.is_file() and path.suffix != ".pyc")
    if not files:
        raise FileNotFoundError(f"no files under {root}")
    found = []
    for path in files:
        name = path.relative_to(root).as_posix()
        if name not in exempt and CELL in path.read_text(errors="replace"):
            found.append(name)
    return found


# Scan the package
def test_package_names_no_cell():
    print(f"scanning {PACKAGE.name}/ for {CELL}")
    assert naming(PACKAGE, EXEMPT) == []


# Scan planted files
def test_planted_name_is_found(tmp_path):
    print("one planted module among clean ones")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "named.py").write_text(f'CELL = "{CELL}"\n')
    (tmp_path / "clean.py").write_text('CELL = "cell"\n')
    (tmp_path / "exempt.py").write_text(f'CELL = "{CELL}"\n')
    assert naming(tmp_path, {"exempt.py"}) == ["sub/named.py"]


def test_empty_folder_fails(tmp_path):
    print("a folder without files cannot pass")
    with pytest.raises(FileNotFoundError):
        naming(tmp_path, set())
