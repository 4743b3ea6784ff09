# ------------------------------------------------------------
# post.py  figures of the whole-circuit benches from their traces
# ------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from bisalt import measure

RELEASE = 0.5e-6                  # pd release in the wakeup bench, s


def sine(trace, vdd, plates):
    conversions = measure.codes_at_valid(trace, vdd)
    if len(conversions) < 65:
        raise measure.TraceError(f"{len(conversions)} codes, 64 after the first are needed")
    record = [code for _, code in conversions[-64:]]
    figures = measure.spectrum(record)
    if figures["signal_bin"] != 29:
        raise measure.TraceError(f"the signal fell in bin {figures['signal_bin']}, not 29")
    split = held_split(plates, vdd, conversions[-64:], figures["signal_bin"])
    return {"sndr_db": figures["sndr_db"], "sfdr_db": figures["sfdr_db"], "enob": figures["enob"],
            "hd3_dbc": measure.harmonic_dbc(record, 3), "hd3_lsb": measure.harmonic_amplitude(record, 3), **split,
            "codes": len(record), "code_min": min(record), "code_max": max(record)}


def held_split(plates, vdd, conversions, signal_bin):
    """Third harmonic of the held samples and what the conversion adds to them (LSB of the codes).

    The conversion's share is the third harmonic of the codes less their
    straight-line fit to the held samples.
    """
    held = measure.held_for_codes(measure.held_at_openings(plates, vdd), conversions)
    codes = np.array([code for _, code in conversions], dtype=float)
    gain, offset = np.polyfit(held, codes, 1)
    return {"held_sfdr_db": measure.spectrum(held)["sfdr_db"],
            "held_hd3_lsb": measure.harmonic_amplitude(gain * held, 3),
            "conversion_hd3_lsb": measure.harmonic_amplitude(codes - (gain * held + offset), 3, signal_bin),
            "held_gain_codes_per_v": gain}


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
            if arguments.bench == "sine":
                figures = sine(trace, arguments.vdd, measure.read_trace(os.path.join(arguments.dir, "plates.txt")))
            else:
                figures = {"static": static, "wakeup": wakeup}[arguments.bench](trace, arguments.vdd)
    except measure.TraceError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
