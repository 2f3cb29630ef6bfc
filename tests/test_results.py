import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASE = HERE / "cases" / "results"
SCRIPT = HERE.parent / "doc" / "results.py"

spec = importlib.util.spec_from_file_location("results", SCRIPT)
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

DATE = "2026-12-24 01:00 UTC"


def git(folder, *words):
    # CI runs with an empty HOME, so the test repository carries its own identity
    identity = ["-c", "user.name=siclo test", "-c", "user.email=test@siclo.invalid"]
    done = subprocess.run(["git", "-C", str(folder), *identity, *words], capture_output=True, text=True, check=True)
    return done.stdout.strip()


@pytest.fixture
def project(tmp_path):
    """The small case as a repository of one commit, as a clean clone after CI would hold it."""
    folder = tmp_path / "project"
    shutil.copytree(CASE, folder)
    git(folder, "init", "-q")
    git(folder, "add", "-A")
    git(folder, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "case")
    return folder


def generate(folder, *extra):
    return results.main(["run", "--root", str(folder), "--config", "signoff/small.toml",
                         "--commit", "HEAD", "--date", DATE, *extra])


def section(folder):
    text = (folder / "README.md").read_text()
    return text.split(results.BEGIN + "\n")[1].split(results.END)[0]


def expected(folder):
    return (CASE / "expected.md").read_text().replace("COMMIT", git(folder, "rev-parse", "--short", "HEAD"))


def refused(folder, capsys, *extra):
    before = (folder / "README.md").read_text()
    assert generate(folder, *extra) == 1
    assert (folder / "README.md").read_text() == before
    return capsys.readouterr().err


# KNOWN ANSWER

def test_known_answer(project):
    assert generate(project) == 0

    assert section(project) == expected(project)
    text = (project / "README.md").read_text()
    assert text.startswith("# Small\n\n## Results\n\n")
    assert text.endswith(results.END + "\n\n## Commands\n")


def test_rewrite_replaces_the_old_section(project):
    assert generate(project) == 0
    assert generate(project, "--wall-minutes", "42") == 0

    text = (project / "README.md").read_text()
    assert text.count(results.BEGIN) == 1 and text.count(results.END) == 1
    assert "SIGNOFF OPEN after 42.0 minutes of wall time." in section(project)
    assert "The table is generated from the CI run." not in text


def test_wall_time_from_the_run_folder(project):
    marker = project / "run" / ".signoff"
    marker.write_text("")
    report = project / "run" / "report.json"
    start = report.stat().st_mtime - 2520
    os.utime(marker, (start, start))

    assert generate(project) == 0
    assert "after 42.0 minutes of wall time" in section(project)


def test_sources_and_corners(project):
    assert generate(project) == 0
    first = section(project).split("\n\n")[1]
    lines = {line.split(" | ")[0][2:]: line for line in first.splitlines() if line.startswith("| `")}

    assert "| 27.7 | 32.4 | 22.9 | model |" in lines["`jitter`"]
    assert "| 1 |  |  | RTL and model |" in lines["`count`"]
    assert "| 5.985 |  |  | schematic | met |" in lines["`power`"]
    assert "| −4.88 | 6.98 | −4.27 | schematic | met |" in lines["`zero`"]


# WORST PICK

@pytest.mark.parametrize("row, values, answer", [
    ({"max": 10}, [3.0, 9.0, -2.0], 9.0),
    ({"min": 50}, [55.0, 48.5, 61.25], 48.5),
    ({"min": 1.2, "max": 3.0}, [2.0, 1.1, 3.05], 1.1),
    ({"min": 1.2, "max": 3.0}, [2.0, 1.3, 2.95], 2.95),
    ({"min": 47, "max": 53}, [52.0, 46.5, 53.4], 46.5),
])
def test_worst_in_both_orders(row, values, answer):
    entries = [(value, f"tt sample {index}", "schematic") for index, value in enumerate(values, 1)]

    assert results.worst(row, entries)[0] == answer
    assert results.worst(row, entries[::-1])[0] == answer


def test_worst_of_a_corner_in_both_orders():
    row = {"max": 4}
    entries = [(2.5, "tt sample 1", "schematic"), (5.5, "tt sample 2", "schematic"), (1.0, "tt sample 3", "schematic")]

    assert results.corner_cell(row, entries, "tt") == ("5.5 (worst of 3, 1 outside)", False)
    assert results.corner_cell(row, entries[::-1], "tt") == ("5.5 (worst of 3, 1 outside)", False)
    assert results.corner_cell(row, entries, "ss") == ("", None)


def test_values_in_reverse_order_give_the_same_table(project):
    path = project / "run" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[::-1]]) + "\n")
    git(project, "commit", "-q", "-a", "-m", "reversed")

    assert generate(project) == 0
    assert section(project) == expected(project)


# MISSING INPUTS

@pytest.mark.parametrize("name", ["run/spec/values.csv", "run/spec/table.md", "run/report.json",
                                  "signoff/pending", "signoff/small.limits.toml"])
def test_missing_file_fails(project, capsys, name):
    (project / name).unlink()

    message = refused(project, capsys)
    assert name.split("/")[-1] in message


def test_readme_without_markers_fails(project, capsys):
    readme = project / "README.md"
    readme.write_text(readme.read_text().replace(results.END, ""))

    assert "needs exactly one" in refused(project, capsys)


def test_partial_run_fails(project, capsys):
    report = project / "run" / "report.json"
    report.write_text(report.read_text().replace('"not_run": []', '"not_run": ["bench"]'))

    assert "partial run" in refused(project, capsys)


def test_run_of_another_tree_fails(project, capsys):
    (project / "signoff" / "small.toml").write_text((project / "signoff" / "small.toml").read_text() + "\n")
    git(project, "commit", "-q", "-a", "-m", "changed after the run")

    assert "other than commit" in refused(project, capsys)


def test_row_missing_from_the_table_fails(project, capsys):
    path = project / "run" / "spec" / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "Power" not in line))

    assert "has no line for power" in refused(project, capsys)


# GARBLED LINES

@pytest.mark.parametrize("name, old, new, words", [
    ("run/spec/values.csv", "gain,ss,48.5,", "gain,ss,48.5x,", "not a number"),
    ("run/spec/values.csv", "gain,ss,48.5,dB,schematic", "gain,ss,48.5,dB", "has 4 fields"),
    ("run/spec/values.csv", "offset,ff,-2.0,", "offset,ff,nan,", "not a finite number"),
    ("run/spec/values.csv", "zero,ss,", "zero,hot,", "names no corner"),
    ("run/spec/values.csv", "power,tt,5.985,mW", "power,tt,5.985,W", "unit"),
    ("run/spec/values.csv", "row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("run/spec/values.csv", "jitter,ff,22.9", "jitters,ff,22.9", "which no configuration holds"),
    ("run/spec/table.md", "| Power | at most 12 | 5.985 |", "| Power | at most 12 | 5.985", "not a row of 8 cells"),
    ("run/spec/table.md", "| Power | at most 12 |", "| Power | at most 13 |", "matches 0 rows"),
    ("run/spec/table.md", "| 5.985 | met on the schematic |", "| 5.985 | fine |", "has status"),
    ("run/spec/table.md", "| 9 | mV | ss |", "| 7.5 | mV | tt |", "worst 9 at ss from the values"),
    ("run/spec/table.md", "| 6.98 | met on the schematic |", "| 6.98 | missed on the schematic |", "is met by its values"),
    ("run/report.json", '"verdict": "OPEN",', '"verdict": "OPEN"', "not valid JSON"),
    ("signoff/pending", "layout                 no block is drawn yet", "layout", "is not 'KEY REASON'"),
])
def test_garbled_line_fails(project, capsys, name, old, new, words):
    path = project / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))

    assert words in refused(project, capsys)
