#!/usr/bin/env python3
# ------------------------------------------------------------
# kit_cells.py  extracts the logic's kit cells from their layouts
# ------------------------------------------------------------
"""Extract sky130_fd_sc_hd cells from the kit's layouts into SPICE subcircuits.

Magic extracts each cell from the kit's own .mag view with its drain and source
areas and perimeters and the capacitance of its internal wiring, as the core's
extraction holds the cells of its row. Each subcircuit is renamed with the
prefix hd_extracted__, so that it never shadows the kit's schematic cell, and
keeps the pins of the kit's own .subckt line in their order.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
PREFIX = "hd_extracted__"
DROPPED = re.compile(r"__(fill|tap|decap)")
DEVICE = re.compile(r"^X\S+ (\S+ ){4}sky130_fd_pr__(special_)?[np]fet_01v8\w* ad=\S+ pd=\S+ as=\S+ ps=\S+ w=\S+ l=\S+$")
RESISTOR = re.compile(r"^X\S+ \S+ \S+ sky130_fd_pr__res_generic_po w=\S+ l=\S+$")
CAPACITOR = re.compile(r"^C\d+ \S+ \S+ [0-9.eE+-]+f$")
ZERO_CAPACITOR = re.compile(r"^C\d+ \S+ \S+ 0$")


def extracted_name(kit_name):
    """Name of a kit cell's extracted subcircuit."""
    if not kit_name.startswith(KIT_PREFIX):
        raise SystemExit(f"{kit_name} is not a sky130_fd_sc_hd cell")
    return PREFIX + kit_name[len(KIT_PREFIX):]


def kit_cells(path):
    """Pin order and devices of every .subckt in the kit's SPICE file."""
    pins, devices, current = {}, {}, None
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = words[2:]
            devices[current] = []
        elif words and words[0].lower().startswith(".ends"):
            current = None
        elif current and words and words[0][0] in "Xx":
            devices[current].append(words)
    if not pins:
        raise SystemExit(f"no .subckt lines in {path}")
    return pins, devices


def device_size(words):
    """Model, width and length of a device line, in um."""
    models = [word for word in words[1:] if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise SystemExit(f"no device model in: {' '.join(words)}")
    model = models[0]
    values = dict(word.split("=", 1) for word in words if "=" in word)

    def microns(text):
        return round(float(text[:-1]) * 1e-6 if text.endswith("u") else float(text), 4)

    return model, microns(values.get("w", "0")), microns(values.get("l", "0"))


def netlist_cells(path):
    """Kit cell types that the Yosys netlist instantiates, fill and taps left out."""
    with open(path) as handle:
        module = json.load(handle)["modules"]["sar_ctrl"]
    return {cell["type"] for cell in module["cells"].values() if not DROPPED.search(cell["type"])}


def magic_script(cells, layouts, folder):
    lines = ["crashbackups stop", "drc off", f"addpath {layouts}"]
    for cell in cells:
        lines += [
            f"load {cell}",
            "select top cell",
            "extract do local",
            "extract no resistance",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice format ngspice",
            "ext2spice scale off",
            f"ext2spice -o {folder}/{cell}.spice {cell}",
            f'puts "extracted {cell}"',
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def read_extracted(path, cell, pins, devices):
    """The body of one extracted cell, checked line by line."""
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    body, header, ended = [], None, False
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            header = words
        elif words[0] == ".ends":
            ended = True
        elif header and not ended and any(form.match(line) for form in (DEVICE, RESISTOR, CAPACITOR)):
            body.append(line)
        elif header and not ended and ZERO_CAPACITOR.match(line):
            continue
        else:
            raise SystemExit(f"{path}: unexpected line: {line}")
    if header is None or not ended:
        raise SystemExit(f"{path}: no complete .subckt")
    if header[1] != cell or header[2:] != pins:
        raise SystemExit(f"{path}: pins {header[2:]} differ from the kit's {pins}")
    drawn = sorted(device_size(line.split()) for line in body if line.startswith("X"))
    if not drawn or drawn != sorted(device_size(words) for words in devices):
        raise SystemExit(f"{path}: devices differ from the kit's schematic of {cell}")
    return body


def extract(cells, kit_spice, layouts, magicrc, output, folder):
    pins, devices = kit_cells(kit_spice)
    cells = sorted(cells)
    for cell in cells:
        if cell not in pins:
            raise SystemExit(f"cell {cell} is not in {kit_spice}")
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    for cell in cells:
        Path(folder, f"{cell}.spice").unlink(missing_ok=True)
    script = Path(folder, "extract.tcl")
    script.write_text(magic_script(cells, layouts, folder))

    # Magic goes on after a Tcl error, so every cell must print its line.
    log = Path(folder, "extract.log")
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, str(script)],
                       stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                       cwd=folder, check=True)
    printed = set(re.findall(r"^extracted (\S+)$", log.read_text(), re.M))
    missing = [cell for cell in cells if cell not in printed]
    if missing:
        raise SystemExit(f"Magic did not extract {missing}, see {log}")

    counts = {"cells": 0, "devices": 0, "capacitors": 0}
    with open(output, "w") as handle:
        handle.write("* ------------------------------------------------------------\n")
        handle.write(f"* {Path(output).name}  kit cells extracted from their layouts\n")
        handle.write("* ------------------------------------------------------------\n")
        handle.write("* Generated by kit_cells.py with Magic from the kit's .mag views, do not edit.\n")
        handle.write(f".param logic_extracted_cells = {len(cells)}\n")
        for cell in cells:
            body = read_extracted(Path(folder, f"{cell}.spice"), cell, pins[cell], devices[cell])
            handle.write(f"\n.subckt {extracted_name(cell)} {' '.join(pins[cell])}\n")
            handle.write("\n".join(body) + "\n")
            handle.write(f".ends {extracted_name(cell)}\n")
            counts["cells"] += 1
            counts["devices"] += sum(line.startswith("X") for line in body)
            counts["capacitors"] += sum(line.startswith("C") for line in body)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist whose cell types are extracted")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the kit, for the pin order")
    parser.add_argument("layouts", help="the kit's mag folder of sky130_fd_sc_hd")
    parser.add_argument("magicrc", help="the kit's Magic start-up file")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--also", nargs="*", default=[], help="further kit cells, such as the top's input cells")
    parser.add_argument("--dir", default="build/kit_cells", help="Magic's run folder")
    arguments = parser.parse_args(argv)
    cells = netlist_cells(arguments.netlist) | set(arguments.also)
    counts = extract(cells, arguments.kit, arguments.layouts, arguments.magicrc,
                     arguments.output, arguments.dir)
    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
