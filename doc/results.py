#!/usr/bin/env python3
import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([^:]+): (.*)$", re.S)

# Figures of the model and logic benches come from the phase-domain model and the RTL around it,
# whatever netlist signoff names for them.
BENCH_SOURCE = {"model": "model", "logic": "RTL and model", "flow": "routed logic"}


class ResultsError(Exception):
    pass


def fail(path, text):
    raise ResultsError(f"{path}: {text}")


# CONFIGURATION

def load_toml(path):
    if not path.is_file():
        fail(path, "missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        fail(path, f"not valid TOML ({error})")


def limit_text(row):
    bars = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(bars) or "no limit"


def rows_of(path, root, origin):
    settings = load_toml(path)
    corners = [corner["name"] for corner in settings.get("corner", [])]
    rows = []
    for entry in settings.get("spec", []):
        row = dict(entry)
        row["origin"] = origin
        row["bench"] = row.get("figure", "").rpartition(".")[0]
        row["limit"] = limit_text(row)
        rows.append(row)
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner_corners, inner_rows = rows_of(root / name, root, str(Path(name)))
        corners += inner_corners
        rows = inner_rows + rows
    return corners, rows


def configuration(config, root):
    corners, rows = rows_of(config, root, str(config.relative_to(root)))
    if not corners:
        fail(config, "no [[corner]] entries")
    names = [row.get("name") for row in rows]
    if None in names or len(set(names)) != len(names):
        fail(config, "every [[spec]] row needs a name of its own")
    for row in rows:
        row["corners"] = list(row.get("corners", corners))
    return corners, rows


def other_limits(config, root):
    """Rows of limits files that this configuration does not include, as (file, rows)."""
    included = {row["origin"] for row in configuration(config, root)[1]}
    found = []
    for path in sorted((root / "signoff").glob("*.limits.toml")):
        name = str(path.relative_to(root))
        if name not in included:
            found.append((name, rows_of(path, root, name)[1]))
    return found


def pending_reasons(path):
    if not path.is_file():
        fail(path, "missing")
    reasons = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not match:
            fail(path, f"line {number} is not 'KEY REASON': {line!r}")
        reasons[match.group(1)] = match.group(2).strip()
    return reasons


def pending_for(reasons, config_name, row_name):
    for key, reason in reasons.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return None


# RUN OUTPUTS

def read_values(path, rows, corners):
    if not path.is_file():
        fail(path, "missing")
    known = {row["name"]: row for row in rows}
    lines = path.read_text().splitlines()
    if not lines:
        fail(path, "empty")
    values = {}
    for number, record in enumerate(csv.reader(lines), 1):
        if number == 1:
            if record != VALUES_HEADER:
                fail(path, f"header is {record}, not {VALUES_HEADER}")
            continue
        if len(record) != len(VALUES_HEADER):
            fail(path, f"line {number} has {len(record)} fields, not {len(VALUES_HEADER)}: {lines[number - 1]!r}")
        name, where, text, unit, netlist = record
        if name not in known:
            fail(path, f"line {number} names row {name!r}, which no configuration holds")
        corner = where.split(" ", 1)[0]
        if corner not in corners:
            fail(path, f"line {number} has {where!r}, which names no corner")
        try:
            value = float(text)
        except ValueError:
            fail(path, f"line {number} has value {text!r}, not a number")
        if not math.isfinite(value):
            fail(path, f"line {number} has value {text!r}, not a finite number")
        if unit != known[name].get("unit", ""):
            fail(path, f"line {number} gives unit {unit!r} for row {name}, whose unit is {known[name].get('unit', '')!r}")
        if not re.fullmatch(r"[a-z]+", netlist):
            fail(path, f"line {number} has netlist {netlist!r}")
        values.setdefault(name, []).append((value, where, netlist))
    return values


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path, rows):
    if not path.is_file():
        fail(path, "missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or lines[1] != "|---" * len(TABLE_HEADER) + "|":
        fail(path, "does not begin with the specification table's header")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            fail(path, f"line {number} is not a row of {len(TABLE_HEADER)} cells: {line!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        matches = [row for row in rows if (row.get("about") or row["name"]) == about and row["limit"] == limit]
        if len(matches) != 1:
            fail(path, f"line {number} matches {len(matches)} rows of the configuration: {line!r}")
        row = matches[0]
        if not STATUS.match(status):
            fail(path, f"line {number} has status {status!r}")
        if bool(row.get("stretch")) != status.endswith("(stretch)"):
            fail(path, f"line {number} disagrees with the configuration on whether {row['name']} is a stretch row")
        if row["name"] in table:
            fail(path, f"line {number} repeats row {row['name']}")
        table[row["name"]] = {"worst": worst, "where": where, "least": least, "greatest": greatest,
                              "status": status.removesuffix(" (stretch)")}
    missing = [row["name"] for row in rows if row["name"] not in table]
    if missing:
        fail(path, f"has no line for {', '.join(missing)}")
    return table


def read_report(path, config_name):
    if not path.is_file():
        fail(path, "missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(path, f"not valid JSON ({error})")
    for key in ("name", "verdict", "checks", "inputs"):
        if key not in report:
            fail(path, f"has no {key!r}")
    if report["name"] != config_name:
        fail(path, f"is a run of {report['name']!r}, not of {config_name!r}")
    if report.get("not_run") or report.get("early"):
        fail(path, "is a partial run, which left checks out")
    if "spec" not in report["checks"]:
        fail(path, "has no spec check")
    return report


def faults_of(report):
    """signoff's own words for each row, from the spec check's items and its stretch-row notes."""
    spec = report["checks"]["spec"]
    words = {item["name"]: item.get("text", "") for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            words[match.group(1)] = match.group(3)
    return words


def short_hash(root, commit, path):
    found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "--verify", "--quiet", f"{commit}^{{commit}}"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        fail(path, f"commit {commit} is not in the repository at {root}")
    return found.stdout.strip()


def check_inputs(report, root, commit, path):
    """Every input that the run hashed must equal the file of that commit, where the commit tracks it."""
    listed = subprocess.run(["git", "-C", str(root), "ls-tree", "-r", "--name-only", commit],
                            capture_output=True, text=True)
    if listed.returncode != 0:
        fail(path, f"commit {commit} is not in the repository at {root}: {listed.stderr.strip()}")
    tracked = set(listed.stdout.splitlines())
    compared = 0
    for name, digest in report["inputs"].items():
        if name not in tracked:
            continue
        content = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{name}"], capture_output=True).stdout
        if hashlib.sha256(content).hexdigest() != digest:
            fail(path, f"the run read {name} other than commit {commit} holds it")
        compared += 1
    if not compared:
        fail(path, f"names no input that commit {commit} tracks")
    return compared


# FIGURES

def margin(row, value):
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row], default=0.0)


def worst(row, values):
    """The value nearest to failing its limits, or farthest past them; the first one on a tie."""
    return min(values, key=lambda entry: margin(row, entry[0]))


def number(value):
    return f"{value:.4g}".replace("-", "\u2212")


def corner_cell(row, values, corner):
    here = [entry for entry in values if entry[1].split(" ", 1)[0] == corner]
    if not here:
        return "", None
    value, where, _ = worst(row, here)
    text = number(value)
    if len(here) > 1:
        outside = sum(margin(row, entry[0]) < 0 for entry in here)
        text += f" (worst of {len(here)}" + (f", {outside} outside)" if outside else ")")
    return text, margin(row, value) >= 0


def source_of(row, values):
    if row["bench"] in BENCH_SOURCE:
        return BENCH_SOURCE[row["bench"]]
    return ", ".join(dict.fromkeys(netlist for _, _, netlist in values))


def judge(row, values, table_line, path, corners):
    """Status from the values, held against signoff's own table line."""
    if not values:
        if table_line["status"] != "not measured":
            fail(path, f"row {row['name']} has no values but its table line says {table_line['status']!r}")
        return "not measured"
    overall = worst(row, values)
    if f"{overall[0]:.5g}" != table_line["worst"] or overall[1] != table_line["where"]:
        fail(path, f"row {row['name']}: worst {overall[0]:.5g} at {overall[1]} from the values, "
                   f"{table_line['worst']} at {table_line['where']} in the table")
    if "min" not in row and "max" not in row:
        return "measured"
    missed = [corner for corner in corners
              if any(margin(row, value) < 0 for value, where, _ in values if where.split(" ", 1)[0] == corner)]
    word = "missed" if missed else "met"
    if not table_line["status"].startswith(word):
        fail(path, f"row {row['name']} is {word} by its values but {table_line['status']!r} in the table")
    return f"missed at {', '.join(missed)}" if missed else "met"


# TABLE

def render(run, config, root, commit, reasons, date, wall_minutes):
    corners, rows = configuration(config, root)
    config_name = config.stem
    report = read_report(run / "report.json", config_name)
    values = read_values(run / "spec" / "values.csv", rows, corners)
    table = read_table(run / "spec" / "table.md", rows)
    commit = short_hash(root, commit, run / "report.json")
    compared = check_inputs(report, root, commit, run / "report.json")
    faults = faults_of(report)

    if date is None:
        stamp = (run / "report.json").stat().st_mtime
        date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if wall_minutes is None and (run / ".signoff").is_file():
        wall_minutes = ((run / "report.json").stat().st_mtime - (run / ".signoff").stat().st_mtime) / 60
    wall = f" after {wall_minutes:.1f} minutes of wall time" if wall_minutes is not None else " (wall time not known)"
    shown = sorted({corner for row in rows for corner in row["corners"]}, key=corners.index)

    lines = [
        f"Generated by doc/results.py from `signoff run {config.relative_to(root)}` on commit {commit}, "
        f"which ended {date} with SIGNOFF {report['verdict']}{wall}. "
        f"The {compared} inputs of the run that the commit tracks equal its files.",
        "A blank cell is a corner at which the row is not judged.",
        "",
        "| Row | Figure | Limit | " + " | ".join(shown) + " | Source | Status |",
        "|---" * (len(shown) + 5) + "|",
    ]
    notes = []
    for row in rows:
        found = values.get(row["name"], [])
        status = judge(row, found, table[row["name"]], run / "spec" / "table.md", corners)
        cells = []
        for corner in shown:
            text, _ = corner_cell(row, found, corner)
            cells.append(text)
        unit = f" {row['unit']}" if row.get("unit") else ""
        limit = row["limit"].replace("-", "\u2212") + unit
        label = f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", "").replace("|", r"\|")
        lines.append(f"| {label} | {about} | {limit} | " + " | ".join(cells)
                     + f" | {source_of(row, found) if found else ''} | {status} |")
        reason = pending_for(reasons, config_name, row["name"])
        if status == "not measured" or reason:
            notes.append((row["name"], status, reason, faults.get(row["name"], "") if status == "not measured" else ""))

    for origin, other in other_limits(config, root):
        other_name = Path(origin).name.removesuffix(".limits.toml")
        for row in other:
            reason = pending_for(reasons, other_name, row["name"])
            notes.append((f"{row['name']} ({origin})", "not run", reason, f"not a row of {config.relative_to(root)}"))

    if notes:
        lines += ["", "| Row | Status | Pending reason | Why the run has no figure |", "|---|---|---|---|"]
        for name, status, reason, words in notes:
            lines.append(f"| `{name}` | {status} | {reason or 'no pending row'} | {words.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def rewrite(readme, block):
    if not readme.is_file():
        fail(readme, "missing")
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        fail(readme, f"needs exactly one {BEGIN} followed by one {END}")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    updated = f"{head}{BEGIN}\n{block}{END}{tail}"
    temporary = readme.with_name(readme.name + ".new")
    temporary.write_text(updated)
    temporary.replace(readme)


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/results.py")
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/siclo after CI")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--config", type=Path, default=Path("signoff/siclo.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--date", help="when the run ended, if not report.json's time")
    parser.add_argument("--wall-minutes", type=float, help="the run's wall time, if not from its folder")
    parser.add_argument("--print", action="store_true", help="print the section instead of rewriting the README")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    try:
        reasons = pending_reasons(root / args.pending)
        block = render(root / args.run, root / args.config, root, args.commit, reasons, args.date, args.wall_minutes)
        if args.print:
            sys.stdout.write(block)
        else:
            rewrite(root / args.readme, block)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
