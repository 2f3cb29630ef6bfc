import re
import subprocess
from pathlib import Path

from siclo.waveform import read_wrdata


class SimulationError(Exception):
    pass


ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.MULTILINE)


# ngspice drops a malformed instance line with only a warning, so that is an error here
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|not a valid .* line|unknown subckt",
                        re.IGNORECASE)


def substitute(text, old, new):
    """text with old, which must occur exactly once, replaced by new."""
    count = text.count(old)
    if count != 1:
        raise SimulationError(f"expected one {old!r} in the netlist, found {count}")
    return text.replace(old, new)


def subcircuits(text):
    """Split a netlist into its .subckt blocks, keyed by lower-case name."""
    blocks = {}
    name = None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            lines = [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines)
                name = None
    if name is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return blocks


def compose_netlist(leaf_text, replacements, kit_text="", kit_cells=()):
    """Leaf netlist with some subcircuits swapped (name to text) and kit cells added."""
    blocks = subcircuits(leaf_text)
    for name, text in replacements.items():
        blocks[name] = text.strip()
    if kit_cells:
        kit = subcircuits(kit_text)
        for name in kit_cells:
            if name not in blocks:
                if name not in kit:
                    raise SimulationError(f"kit cell {name} is not in the kit's netlist")
                blocks[name] = kit[name]
    return "\n\n".join(blocks.values()) + "\n"


def run(deck, name, folder, records):
    """Run one batch deck and return the waveforms that it wrote.

    records maps each wrdata file's stem to (vector names, stop time); every file
    must exist and reach its stop time.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    for stem in records:
        (folder / f"{stem}.txt").unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    errors = [line.strip() for line in (log + result.stdout).splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail} (see {log_path})")

    waves = {}
    for stem, (outputs, stop) in records.items():
        waves[stem] = read_wrdata(folder / f"{stem}.txt", outputs)
        if waves[stem]["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: {stem} stopped at {waves[stem]['time'][-1]:.4g} s of {stop:.4g} s")
    return waves


def elapsed_minutes(log_text):
    """Minutes since ngspice started, from the last plain `rusage` report in its log."""
    found = ELAPSED.findall(log_text)
    if not found:
        raise SimulationError("the log has no 'Total elapsed time' line, so the deck ran no rusage")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise SimulationError(f"the elapsed time '{found[-1]}' is not a number") from None
    if not seconds >= 0:
        raise SimulationError(f"the elapsed time {seconds} s is negative")
    return seconds / 60
