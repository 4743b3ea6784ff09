# ------------------------------------------------------------
# post.py  figures of the whole-circuit benches from their traces
# ------------------------------------------------------------
import argparse
import os
import sys

from bisalt import measure

RELEASE = 0.5e-6                  # pd release in the wakeup bench, s


def sine(trace, vdd):
    codes = [code for _, code in measure.codes_at_valid(trace, vdd)]
    if len(codes) < 65:
        raise measure.TraceError(f"{len(codes)} codes, 64 after the first are needed")
    record = codes[-64:]
    figures = measure.spectrum(record)
    if figures["signal_bin"] != 29:
        raise measure.TraceError(f"the signal fell in bin {figures['signal_bin']}, not 29")
    return {"sndr_db": figures["sndr_db"], "sfdr_db": figures["sfdr_db"], "enob": figures["enob"],
            "hd3_dbc": measure.harmonic_dbc(record, 3), "codes": len(record), "code_min": min(record), "code_max": max(record)}


def track(folder):
    samples = measure.read_values(os.path.join(folder, "track_samples.txt"), 64)
    figures = measure.spectrum(samples)
    if figures["signal_bin"] != 29:
        raise measure.TraceError(f"the signal fell in bin {figures['signal_bin']}, not 29")
    return {"track_sndr_db": figures["sndr_db"], "track_sfdr_db": figures["sfdr_db"]}


def static_levels(trace, vdd):
    """(input, codes) of each of the 16 DC levels of the static deck."""
    conversions = [(measure.input_at(trace, when - measure.SAMPLE_TO_VALID), code)
                   for when, code in measure.codes_at_valid(trace, vdd)]
    levels = measure.group_levels(conversions)
    if len(levels) != 16:
        raise measure.TraceError(f"{len(levels)} input levels were converted, not 16")
    return levels


def static(trace, vdd):
    levels = static_levels(trace, vdd)
    figures = measure.endpoint([level for level, _ in levels], [codes[-1] for _, codes in levels])
    figures["repeat_lsb"] = measure.repeat_spread(levels)
    figures["first_code"] = levels[0][1][-1]
    figures["last_code"] = levels[-1][1][-1]
    return figures


def wakeup(trace, vdd):
    seconds, settled = measure.wake_time(measure.codes_at_valid(trace, vdd), RELEASE)
    return {"wake_us": seconds * 1e6, "settled_code": settled}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-circuit bench")
    parser.add_argument("bench", choices=["sine", "static", "wakeup", "track"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    if arguments.bench != "track" and arguments.vdd != arguments.vdd:
        parser.error("no supply given (--vdd or SIGNOFF_VDD)")
    try:
        if arguments.bench == "track":
            figures = track(arguments.dir)
        else:
            trace = measure.read_trace(os.path.join(arguments.dir, "trace.txt"))
            figures = {"sine": sine, "static": static, "wakeup": wakeup}[arguments.bench](trace, arguments.vdd)
    except measure.TraceError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
