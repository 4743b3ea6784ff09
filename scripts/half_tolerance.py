#!/usr/bin/env python3
# ------------------------------------------------------------
# half_tolerance.py  one bench run at half its tolerances
# ------------------------------------------------------------
"""Runs a bench of signoff/bisalt.toml with every tolerance of its deck halved.

    python3 scripts/half_tolerance.py BENCH CORNER [CONFIG]

CONFIG is signoff/bisalt.toml unless given; a command bench may stand in
another configuration, such as benches/searches.toml.
The deck is copied to build/half/benches with reltol, abstol, vntol and chgtol
halved on each option line, beside links to cells/ and benches/include, so its
relative includes still resolve. A copy of the configuration points the bench
at that deck, and `signoff sim` prints the figures as usual. For a command
bench every deck of benches/ is copied so, and BISALT_BENCHES points the
command's deck assembly at the copies.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HALF = os.path.join(ROOT, "build", "half")
TOLERANCES = ("reltol", "abstol", "vntol", "chgtol")
OPTION = re.compile(r"^\s*\.?options?\b", re.IGNORECASE)
SETTING = re.compile(r"\b(" + "|".join(TOLERANCES) + r")\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def halve(text):
    """The deck with every tolerance setting halved, and how many were found."""
    found = 0
    lines = []
    for line in text.splitlines(keepends=True):
        if OPTION.match(line):
            line, count = SETTING.subn(lambda match: f"{match.group(1)}={float(match.group(2)) / 2:g}", line)
            found += count
        lines.append(line)
    return "".join(lines), found


def deck_folder(name):
    """A folder for halved decks, with links that keep their relative includes."""
    benches = os.path.join(HALF, name)
    os.makedirs(benches, exist_ok=True)
    for link, target in ((os.path.join(HALF, "cells"), os.path.join(ROOT, "cells")),
                         (os.path.join(benches, "include"), os.path.join(ROOT, "benches", "include"))):
        if not os.path.islink(link):
            os.symlink(target, link)
    return benches


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    bench, corner = argv[1], argv[2]
    config_name = argv[3] if len(argv) == 4 else "signoff/bisalt.toml"
    config_path = os.path.join(ROOT, config_name)
    config = open(config_path).read()
    deck_line = re.search(r'^name\s*=\s*"' + re.escape(bench) + r'"\s*\ndeck\s*=\s*"([^"]+)"', config, re.M)
    command_line = re.search(r'^name\s*=\s*"' + re.escape(bench) + r'"\s*\ncommand\s*=', config, re.M)
    if command_line:
        return command_bench(bench, corner, config_name)
    if not deck_line:
        print(f"no deck bench named {bench} in {config_path}", file=sys.stderr)
        return 2
    deck = deck_line.group(1)

    text, found = halve(open(os.path.join(ROOT, deck)).read())
    if not found:
        print(f"{deck} sets no tolerance, so there is nothing to halve", file=sys.stderr)
        return 1

    benches = deck_folder("benches")
    half_deck = os.path.join(benches, os.path.basename(deck))
    with open(half_deck, "w") as handle:
        handle.write(text)

    half_config = os.path.join(HALF, f"{bench}.toml")
    start, end = deck_line.span(1)
    with open(half_config, "w") as handle:
        handle.write(config[:start] + os.path.relpath(half_deck, ROOT) + config[end:])

    out = os.path.join(HALF, f"out_{bench}_{corner}")
    return subprocess.call(["signoff", "sim", os.path.relpath(half_config, ROOT), bench,
                            "--corner", corner, "--out", os.path.relpath(out, ROOT)], cwd=ROOT)


def command_bench(bench, corner, config_name):
    """A command bench with every deck of benches/ halved."""
    benches = deck_folder("command_benches")
    for name in sorted(os.listdir(os.path.join(ROOT, "benches"))):
        if name.endswith(".sp"):
            text, _ = halve(open(os.path.join(ROOT, "benches", name)).read())
            with open(os.path.join(benches, name), "w") as handle:
                handle.write(text)
    out = os.path.join(HALF, f"out_{bench}_{corner}")
    environment = dict(os.environ, BISALT_BENCHES=benches)
    return subprocess.call(["signoff", "sim", config_name, bench, "--corner", corner, "-j", "3",
                            "--out", os.path.relpath(out, ROOT)], cwd=ROOT, env=environment)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
