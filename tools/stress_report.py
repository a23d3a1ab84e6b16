# Flagged-window tables from stress records

import argparse
import json
import sys
from pathlib import Path

GENERATOR = "tools/stress_report.py"
KEYS = ("vce_peak", "ic_at_peak_ma", "ic_peak_ma", "duration_ns", "ib_least_ma", "ib_reversed_ns", "edge")


class ReportError(RuntimeError):
    """A stress record is missing or cannot be read."""


def load(path):
    """Devices of one stress.json, each with its windows."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"stress record missing: {path}")
    try:
        devices = json.loads(path.read_text())["devices"]
        for device in devices:
            if "instance" not in device:
                raise ReportError(f"{path}: device without its instance")
            for window in device["windows"]:
                missing = [key for key in KEYS if key not in window]
                if missing:
                    raise ReportError(f"{path}: window without {missing[0]}")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: not a stress record ({error})") from error
    if not devices:
        raise ReportError(f"{path}: the record holds no device")
    return devices


def edges(devices):
    """Worst figures of every instance and edge over its devices and windows."""
    table = {}
    for device in devices:
        for window in device["windows"]:
            key = (device["instance"], window["edge"])
            row = table.setdefault(key, {"windows": 0, "vce_peak": -1.0})
            row["windows"] += 1
            if window["vce_peak"] > row["vce_peak"]:
                row.update(vce_peak=window["vce_peak"], ic_at_peak_ma=window["ic_at_peak_ma"])
            row["ic_peak_ma"] = max(row.get("ic_peak_ma", -1e9), window["ic_peak_ma"])
            row["duration_ns"] = max(row.get("duration_ns", 0.0), window["duration_ns"])
            row["ib_least_ma"] = min(row.get("ib_least_ma", 1e9), window["ib_least_ma"])
            row["ib_reversed_ns"] = max(row.get("ib_reversed_ns", 0.0), window["ib_reversed_ns"])
    return table


def rst_table(label, table):
    """One list-table of flagged edges."""
    lines = [f".. list-table:: {label}", "   :header-rows: 1", ""]
    header = ["copy", "edge", "windows", "peak VCE (V)", "IC at peak (mA)", "peak IC (mA)",
              "longest (ns)", "least IB (mA)", "IB reversed (ns)"]
    rows = [header]
    for (instance, edge), row in sorted(table.items()):
        rows.append([instance, edge, str(row["windows"]), f"{row['vce_peak']:.2f}", f"{row['ic_at_peak_ma']:.3f}",
                     f"{row['ic_peak_ma']:.2f}", f"{row['duration_ns']:.2f}", f"{row['ib_least_ma']:.3f}",
                     f"{row['ib_reversed_ns']:.2f}"])
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def summary(tables):
    """Ranges over every condition, by edge."""
    found = {}
    for table in tables.values():
        for (_, edge), row in table.items():
            item = found.setdefault(edge, {"copies": 0, "vce": [], "ic": [], "duration": [], "ib": []})
            item["copies"] += 1
            item["vce"].append(row["vce_peak"])
            item["ic"].append(row["ic_peak_ma"])
            item["duration"].append(row["duration_ns"])
            item["ib"].append(row["ib_least_ma"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of flagged npn13G2 windows from stress records.")
    parser.add_argument("records", nargs="+", metavar="LABEL=PATH", help="condition label and its stress.json")
    parser.add_argument("--title", default="Flagged windows")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    tables = {}
    try:
        for item in arguments.records:
            label, sep, path = item.partition("=")
            if not sep or not label or not path:
                raise ReportError(f"expected LABEL=PATH, got {item!r}")
            tables[label] = edges(load(path))
    except ReportError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # Write the tables
    lines = [f".. Written by {GENERATOR} from the stress records of the stress_index runs that doc/studies/unshunted_rise.rst names; do not edit.", ""]
    for label, table in tables.items():
        lines += rst_table(label, table) + [""]
    Path(arguments.out).write_text("\n".join(lines))

    # Print the ranges
    for edge, item in sorted(summary(tables).items()):
        print(f"{edge}: {item['copies']} flagged copies, peak VCE {min(item['vce']):.2f} to {max(item['vce']):.2f} V, "
              f"peak IC {min(item['ic']):.2f} to {max(item['ic']):.2f} mA, "
              f"longest {min(item['duration']):.2f} to {max(item['duration']):.2f} ns, "
              f"least IB {min(item['ib']):.3f} to {max(item['ib']):.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
