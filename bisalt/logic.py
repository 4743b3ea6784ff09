# ------------------------------------------------------------
# logic.py  Icarus bench and reset test of sar_ctrl
# ------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_ctrl.sv"
BENCH = ROOT / "benches" / "sar_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "sar_ctrl_reset_tb.sv"
GATES = ROOT / "build" / "sar_ctrl_gates.v"
CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
GATE_SLACK = "1.0"                # ns, check tolerance over the unit cell delays
SHOWN_LINES = 20

BENCH_SUMMARY = re.compile(r"logic_bench: (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"logic_reset: (\d+) checks, (\d+) unknown output bits")
RESET_RUNS = [(clear, clock) for clear in ("rst_n", "pd") for clock in ("running", "high", "low")]


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------
# tools
# ------------------------------------------------------------

def run(command, log):
    """Output of a tool run from the project's root; its whole output goes to log."""
    command = [str(part) for part in command]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode} (log {log})"
                         + "".join(f"\n  {line}" for line in tail))
    return result.stdout


def parse_summary(text, pattern):
    """(checks, count) from the one summary line of a bench's output."""
    prefix = pattern.pattern.split(":")[0] + ":"
    candidates = [line.strip() for line in text.splitlines()
                  if line.startswith(prefix) and " checks" in line]
    if not candidates:
        raise LogicError(f"no '{prefix} N checks' summary line")
    if len(candidates) > 1:
        raise LogicError(f"{len(candidates)} summary lines, one expected")
    match = pattern.fullmatch(candidates[0])
    if not match:
        raise LogicError(f"unparsed summary line: {candidates[0]!r}")
    return int(match.group(1)), int(match.group(2))


def gate_sources():
    """Kit cell models and the gate netlist, which must be newer than the RTL."""
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set")
    models = [Path(os.environ["PDK_ROOT"]) / CELL_MODELS / name
              for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in models:
        if not path.is_file():
            raise LogicError(f"no kit cell models: {path}")
    if not GATES.is_file():
        raise LogicError(f"no gate netlist {GATES.relative_to(ROOT)} (make gates)")
    if GATES.stat().st_mtime < RTL.stat().st_mtime:
        raise LogicError(f"{GATES.relative_to(ROOT)} is older than {RTL.relative_to(ROOT)} (make gates)")
    return models + [GATES]


def compile_bench(bench, top, folder, gates, defines=()):
    binary = folder / f"{top}{'_gates' if gates else ''}.vvp"
    if gates:
        command = ["iverilog", "-g2012", *GATE_DEFINES, *defines, f"-P{top}.SLACK={GATE_SLACK}",
                   "-o", binary, *gate_sources(), bench]
    else:
        command = ["iverilog", "-g2012", *defines, "-o", binary, RTL, bench]
    run(command, binary.with_suffix(".compile.log"))
    return binary


def shown(text, prefixes, count=SHOWN_LINES):
    return [line for line in text.splitlines() if line.startswith(prefixes)][:count]


# ------------------------------------------------------------
# logic bench against the model
# ------------------------------------------------------------

def bench(folder, gates=False, vectors=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if vectors is None:
        vectors = folder / "sar_ctrl_vectors.txt"
        vectors.unlink(missing_ok=True)
        run([sys.executable, "-m", "bisalt.model", "vectors", vectors], folder / "model_vectors.log")
        if not vectors.is_file():
            raise LogicError("the model wrote no vector file")
    binary = compile_bench(BENCH, "sar_ctrl_tb", folder, gates)
    output = run(["vvp", "-n", binary, f"+vectors={Path(vectors).resolve()}"], binary.with_suffix(".log"))
    checks, failures = parse_summary(output, BENCH_SUMMARY)
    return {"checks": checks, "failures": failures,
            "lines": shown(output, ("FAIL", "further")) + shown(output, "logic_bench:")}


# ------------------------------------------------------------
# reset test, RTL and gate netlist
# ------------------------------------------------------------

def reset(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    lines = []
    for netlist, gates, defines in (("rtl", False, ()), ("gates", True, ("-DGATE_NETLIST",))):
        binary = compile_bench(RESET_BENCH, "sar_ctrl_reset_tb", folder, gates, defines)
        for clear, clock in RESET_RUNS:
            log = folder / f"reset_{netlist}_{clear}_{clock}.log"
            output = run(["vvp", "-n", binary, f"+clear={clear}", f"+clock={clock}"], log)
            checks, unknown = parse_summary(output, RESET_SUMMARY)
            total += unknown
            lines.append(f"{netlist}, clear by {clear}, clk {clock}: {checks} checks, {unknown} unknown output bits")
            lines += shown(output, "UNKNOWN", 3)
    return {"unknown_outputs": total, "lines": lines}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus bench and reset test of sar_ctrl")
    parser.add_argument("test", choices=["bench", "reset"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--gates", action="store_true", help="bench on the gate netlist")
    parser.add_argument("--vectors", help="an existing vector file in place of the model's")
    parser.add_argument("--strict", action="store_true", help="exit 1 unless the figure is 0")
    arguments = parser.parse_args(argv)
    if arguments.test == "reset" and (arguments.gates or arguments.vectors):
        parser.error("reset runs the RTL and the gate netlist and reads no vectors")
    try:
        if arguments.test == "bench":
            result = bench(arguments.dir, arguments.gates, arguments.vectors)
            name = "failures"
        else:
            result = reset(arguments.dir)
            name = "unknown_outputs"
    except LogicError as error:
        print(f"logic {arguments.test}: {error}", file=sys.stderr)
        return 1
    for line in result["lines"]:
        print(line)
    print(f"{name} = {result[name]}")
    return 1 if arguments.strict and result[name] != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
