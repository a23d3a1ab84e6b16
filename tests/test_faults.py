# Planted fault tests

import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from nodal_slice import rules

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "nodal-slice.toml"


def fault_entries():
    return tomllib.loads(CONFIG.read_text()).get("fault", [])


# Every patch has its entry and says what it is
def test_every_patch_is_a_declared_fault():
    entries = {entry["patch"]: entry for entry in fault_entries() if "patch" in entry}
    patches = sorted(FAULTS.glob("*.patch"))
    print(f"{len(patches)} patches, {len(entries)} [[fault]] entries with a patch")
    for patch in patches:
        name = str(patch.relative_to(ROOT))
        assert name in entries, f"{name} has no [[fault]] entry"
        assert entries[name].get("fails"), f"{name} names no check to fail"
        assert patch.read_text().lower().startswith("deliberate test bug")
    for name in entries:
        assert (ROOT / name).is_file(), f"[[fault]] names a missing patch {name}"


def test_no_pending_row_for_a_built_fault():
    built = {entry["name"] for entry in fault_entries()}
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith("plan:fault:")]
    print("planned faults still pending:", rows)
    assert not [row for row in rows if row.split(":")[2] in built]


# The rule-table edit changes exactly one rule
def test_rule_edit_changes_one_rule(tmp_path):
    shutil.copytree(ROOT / "nodal_slice", tmp_path / "nodal_slice", ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / "rule_edit.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    script = "import json; from nodal_slice import rules; print(json.dumps(rules.load().values))"
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            check=True)
    edited = json.loads(result.stdout)
    kit_values = rules.load().values
    changed = sorted(name for name in kit_values if edited.get(name) != kit_values[name])
    print("rules changed by the patch:", {name: (kit_values[name], edited[name]) for name in changed})
    assert sorted(edited) == sorted(kit_values)
    assert changed == ["M1.b"]
    assert (kit_values["M1.b"], edited["M1.b"]) == (0.18, 0.2)
