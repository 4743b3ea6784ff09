# ------------------------------------------------------------
# spice.py  decks of a command bench, run through ngspice
# ------------------------------------------------------------
import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
# scripts/half_tolerance.py points this at copies of the decks with halved tolerances
BENCHES = os.environ.get("BISALT_BENCHES", os.path.join(ROOT, "benches"))
CELLS = ("cdac", "sample_switch", "comparator", "vcm_gen", "bisalt_core")
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------

def _inline(path, skipped, seen):
    """Lines of a file with its includes in place, less the listed cells' own files."""
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include":
                target = words[1].replace("$ROOT", ROOT)
                target = os.path.realpath(os.path.join(os.path.dirname(path), target))
                name = os.path.splitext(os.path.basename(target))[0]
                if os.path.dirname(target) == os.path.join(ROOT, "cells") and name in skipped:
                    continue
                if target in seen:
                    continue
                seen.add(target)
                lines += _inline(target, skipped, seen)
            else:
                lines.append(line.replace("$ROOT", ROOT).rstrip("\n"))
    return lines


def kit_cells(names):
    """Subcircuits of the named standard cells from the kit's SPICE."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    wanted = set(names)
    found = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1] in wanted:
                current = [line.rstrip("\n")]
                found[words[1]] = current
            elif current is not None:
                current.append(line.rstrip("\n"))
                if words and words[0].lower() == ".ends":
                    current = None
    missing = wanted - set(found)
    if missing:
        raise SpiceError(f"kit cells not found: {sorted(missing)}")
    return [line for name in sorted(found) for line in found[name]]


def assemble(deck, folder, cells=CELLS):
    """Writes the deck into folder behind signoff's header and netlist, and returns its path.

    The listed cells come from $SIGNOFF_NETLIST (the drawn DAC as extracted), so
    the deck's own includes of them are dropped.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    source = os.path.join(BENCHES, deck)
    body = _inline(source, set(cells), set())
    title, body = body[0], body[1:]
    used = sorted(set(KIT_CELL.findall("\n".join(body))))
    lines = [title, f".include {header}", f".include {netlist}"] + kit_cells(used) + body
    path = os.path.abspath(os.path.join(folder, os.path.basename(deck)))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------
# Running
# ------------------------------------------------------------

def run(path, folder):
    """Runs one deck in batch mode and returns its printed figures."""
    return run_together([(path, folder)])[0]


def run_together(jobs):
    """Runs (deck, folder) pairs side by side, one ngspice each, and returns their figures in order."""
    started = []
    for path, folder in jobs:
        log = os.path.splitext(path)[0] + ".log"
        handle = open(log, "w")
        started.append((path, log, handle, subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                                            stderr=subprocess.STDOUT)))
    results = []
    for path, log, handle, process in started:
        process.wait()
        handle.close()
        results.append((path, log, process.returncode))
    return [_figures(path, log, returncode) for path, log, returncode in results]


def _figures(path, log, returncode):
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {returncode}"
        raise SpiceError(f"{os.path.basename(path)}: {detail} (log {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(deck, folder, cells=CELLS):
    return run(assemble(deck, folder, cells), folder)


def series(figures, prefix, count, suffix="", first=0):
    """Values prefix{first}suffix onwards, count of them, all present and finite."""
    values = []
    for index in range(first, first + count):
        name = f"{prefix}{index}{suffix}"
        if name not in figures:
            raise SpiceError(f"no figure {name}")
        value = figures[name]
        if value != value or abs(value) == float("inf"):
            raise SpiceError(f"{name} is {value}")
        values.append(value)
    return values
