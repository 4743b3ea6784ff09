# ------------------------------------------------------------
# measure.py  codes, spectrum and linearity of bench traces
# ------------------------------------------------------------
import math

import numpy as np

FULL_SCALE = 2.4                  # differential, V, at vref = 1.2 V
BITS = 10
LSB = FULL_SCALE / 2**BITS        # 2.34 mV
SAMPLE_TO_VALID = 0.72e-6         # switch opening to the valid pulse, 11.5 cycles


class TraceError(ValueError):
    pass


def read_lines(path, what):
    """Lines of a text file that ends with a whole line; a file cut inside its last line fails."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TraceError(f"no {what}: {error}") from error
    if text and not text.endswith("\n"):
        raise TraceError(f"{path}: cut inside its last line")
    return text.splitlines()


def print_figures(figures):
    """Figures as signoff reads them, one "name = value" a line."""
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


# ------------------------------------------------------------
# trace reading
# ------------------------------------------------------------

def read_trace(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in read_lines(path, "trace") if line.strip()]
    if len(lines) < 3:
        raise TraceError(f"{path}: too few lines")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise TraceError(f"{path}: unreadable line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TraceError(f"{path}: rows do not match the header {names}")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def read_values(path, count, limit=10.0):
    """One number a line, exactly count of them, each within the limit."""
    values = []
    for number, line in enumerate(read_lines(path, "samples"), 1):
        text = line.strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise TraceError(f"{path}:{number}: not a number: {text!r}") from error
        if not math.isfinite(value) or abs(value) > limit:
            raise TraceError(f"{path}:{number}: out of range: {text!r}")
        values.append(value)
    if len(values) != count:
        raise TraceError(f"{path}: {len(values)} values, {count} expected")
    return np.array(values)


def read_table(path, columns, rows=1):
    """Numbers of a whitespace table with the given count of columns and at least rows lines."""
    table = []
    for number, line in enumerate(read_lines(path, "table"), 1):
        words = line.split()
        if not words:
            continue
        try:
            table.append([float(word) for word in words])
        except ValueError as error:
            raise TraceError(f"{path}:{number}: unreadable line: {line!r}") from error
        if len(words) != columns:
            raise TraceError(f"{path}:{number}: {len(words)} columns, {columns} expected")
    if len(table) < rows:
        raise TraceError(f"{path}: {len(table)} lines, at least {rows} expected")
    return np.array(table)


def codes_at_valid(trace, vdd, settle=20e-9):
    """(time of valid, code) for each rising edge of valid, bits read settle after it."""
    time = trace["time"]
    valid = trace["v(valid)"] > vdd / 2
    edges = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    results = []
    for edge in edges:
        when = time[edge] + settle
        if when > time[-1]:
            break
        code = 0
        for bit in range(BITS):
            level = np.interp(when, time, trace[f"v(code{bit})"])
            if abs(level - vdd / 2) < 0.2 * vdd:
                raise TraceError(f"code bit {bit} at {level:.3f} V at {when * 1e6:.3f} us is no logic level")
            code |= (level > vdd / 2) << bit
        results.append((time[edge], code))
    return results


def input_at(trace, when):
    """Differential input at the given time."""
    return float(np.interp(when, trace["time"], trace["vin_diff"]))


# ------------------------------------------------------------
# spectrum of a coherent record
# ------------------------------------------------------------

def power_spectrum(codes):
    """Power of each bin of a coherent record, no window, DC set to zero."""
    values = np.asarray(codes, dtype=float)
    if values.size < 8:
        raise TraceError(f"{values.size} samples are too few for a spectrum")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0.0
    if values.size % 2 == 0:
        power[-1] /= 2
    return power


def spectrum(codes):
    """SNDR and SFDR (dB) of a coherent record, no window, DC excluded."""
    power = power_spectrum(codes)
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal <= 0 or others.sum() <= 0:
        raise TraceError("the record has no signal or no error at all")
    sndr = 10 * math.log10(signal / others.sum())
    sfdr = 10 * math.log10(signal / others.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02, "signal_bin": signal_bin}


def harmonic_amplitude(record, order, signal_bin=None):
    """Peak amplitude of a harmonic of the signal, aliased into the first Nyquist zone.

    The signal is the record's largest bin unless its bin is given, as for a
    record of errors that holds no signal of its own.
    """
    values = np.asarray(record, dtype=float)
    power = power_spectrum(values)
    samples = values.size
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    folded = (order * signal_bin) % samples
    folded = min(folded, samples - folded)
    if folded in (0, signal_bin):
        raise TraceError(f"harmonic {order} of bin {signal_bin} folds onto DC or the signal")
    return 2 * math.sqrt(power[folded]) / samples


def harmonic_dbc(record, order):
    """The same harmonic against the signal (dBc)."""
    values = np.asarray(record, dtype=float)
    signal = 2 * math.sqrt(power_spectrum(values).max()) / values.size
    return 20 * math.log10(max(harmonic_amplitude(values, order), 1e-300) / signal)


def held_at_openings(trace, vdd, settle=15e-9):
    """(opening time, differential top plates settle after it) for each fall of the sample net."""
    time = trace["time"]
    tracking = trace["v(xdut.sample)"] > vdd / 2
    falls = np.flatnonzero(tracking[:-1] & ~tracking[1:]) + 1
    plates = trace["v(xdut.xcore.top_p)"] - trace["v(xdut.xcore.top_n)"]
    return [(time[fall], float(np.interp(time[fall] + settle, time, plates)))
            for fall in falls if time[fall] + settle <= time[-1]]


def held_for_codes(held, codes, tolerance=0.1e-6):
    """The held sample that each (valid time, code) converted, SAMPLE_TO_VALID earlier."""
    openings = np.array([when for when, _ in held])
    if openings.size == 0:
        raise TraceError("no opening of the sampling switch")
    found = []
    for when, _ in codes:
        index = int(np.argmin(np.abs(openings - (when - SAMPLE_TO_VALID))))
        if abs(openings[index] - (when - SAMPLE_TO_VALID)) > tolerance:
            raise TraceError(f"no opening {SAMPLE_TO_VALID * 1e6:.2f} us before the code at {when * 1e6:.3f} us")
        found.append(held[index][1])
    return np.array(found)


# ------------------------------------------------------------
# static linearity against the endpoint line
# ------------------------------------------------------------

def endpoint(inputs, codes):
    """Largest error from the endpoint line (LSB), gain error (%) and offset (LSB)."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.size < 3 or inputs.size != codes.size:
        raise TraceError(f"{inputs.size} inputs and {codes.size} codes")
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    if inputs[-1] - inputs[0] <= 0:
        raise TraceError("the inputs span no range")
    slope = (codes[-1] - codes[0]) / (inputs[-1] - inputs[0])
    line = codes[0] + slope * (inputs - inputs[0])
    ideal = (2**BITS - 1) / 2 + inputs / LSB
    return {
        "max_error_lsb": float(np.max(np.abs(codes - line))),
        "gain_error_pct": float(100 * (slope * LSB - 1)),
        "offset_lsb": float(np.mean(codes - ideal)),
    }


def group_levels(conversions, tolerance=1e-3):
    """(level, codes) for each run of conversions whose inputs lie within tolerance of each other."""
    levels = []
    for level, code in conversions:
        if levels and abs(level - levels[-1][0]) < tolerance:
            levels[-1][1].append(code)
        else:
            levels.append((level, [code]))
    return levels


def repeat_spread(levels):
    """Largest difference between two codes of one input level (LSB)."""
    if not levels or any(len(codes) < 2 for _, codes in levels):
        raise TraceError("every level needs at least two conversions to show its repeatability")
    return max(max(codes) - min(codes) for _, codes in levels)


# ------------------------------------------------------------
# code records
# ------------------------------------------------------------
CODE_HEADER = "# bisalt codes"


def write_codes(path, codes, note=""):
    """One code a line behind a header that gives their count."""
    codes = [int(code) for code in codes]
    with open(path, "w") as handle:
        handle.write(f"{CODE_HEADER} count={len(codes)} {note}".rstrip() + "\n")
        handle.writelines(f"{code}\n" for code in codes)


def read_codes(path):
    """Codes of a record from write_codes; a short, long or damaged record fails."""
    lines = read_lines(path, "code record")
    if not lines or not lines[0].startswith(CODE_HEADER):
        raise TraceError(f"{path}: no code record header")
    fields = dict(word.split("=", 1) for word in lines[0].split() if "=" in word)
    try:
        count = int(fields["count"])
    except (KeyError, ValueError) as error:
        raise TraceError(f"{path}: the header gives no count") from error
    codes = []
    for number, line in enumerate(lines[1:], 2):
        try:
            code = int(line)
        except ValueError as error:
            raise TraceError(f"{path}:{number}: not a code: {line!r}") from error
        if not 0 <= code < 2**BITS:
            raise TraceError(f"{path}:{number}: code {code} out of range")
        codes.append(code)
    if len(codes) != count:
        raise TraceError(f"{path}: {len(codes)} codes, the header gives {count}")
    return np.array(codes)


# ------------------------------------------------------------
# linearity of a ramp by code density
# ------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise TraceError("no values")
    return float(values[np.argmax(np.abs(values))])


def linearity(codes):
    """DNL and INL (LSB) of a uniform ramp's codes, INL from the endpoint line.

    The ramp must overrange at both ends, so that codes 0 and 1023 take the
    excess and the inner codes 1 to 1022 are measured. A code that never
    appears is missing and has a DNL of -1.
    """
    codes = np.asarray(codes, dtype=int)
    top = 2**BITS - 1
    if codes.size and (codes.min() < 0 or codes.max() > top):
        raise TraceError(f"codes from {codes.min()} to {codes.max()} lie outside 0 to {top}")
    counts = np.bincount(codes, minlength=2**BITS).astype(float)
    if counts[0] == 0 or counts[top] == 0:
        raise TraceError("the ramp does not reach both end codes")
    inner = counts[1:top]
    width = inner.mean()
    if width < 1:
        raise TraceError(f"{width:.2f} samples a code are too few")
    dnl = inner / width - 1
    edges = np.concatenate([[0.0], np.cumsum(inner)])          # transitions 1 to 1023
    inl = edges / width - np.arange(edges.size)
    inl = inl - np.linspace(inl[0], inl[-1], inl.size)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_worst_lsb": worst(dnl),
        "inl_worst_lsb": worst(inl),
        "missing_codes": int(np.count_nonzero(inner == 0)),
    }


# ------------------------------------------------------------
# transitions of a slow ramp
# ------------------------------------------------------------

def code_widths(levels_codes, first, last):
    """Widths (input units) of codes first to last from (input, code) pairs of a uniform ramp.

    Each width is the code's count times the ramp's step, as in a code density
    test, so a code that the ramp crosses twice where the codes fall back is
    still measured whole. The ramp must reach codes below first and above last.
    Also returns how often the codes fall back along the ramp.
    """
    pairs = sorted(levels_codes)
    inputs = np.array([level for level, _ in pairs], dtype=float)
    codes = np.array([code for _, code in pairs])
    steps = np.diff(inputs)
    if steps.size < 2 or np.any(steps <= 0):
        raise TraceError("the ramp's inputs do not rise")
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 0.01 * step:
        raise TraceError("the ramp's steps are not uniform")
    if codes.min() >= first or codes.max() <= last:
        raise TraceError(f"the ramp covers codes {codes.min()} to {codes.max()}, not beyond {first} to {last}")
    widths = np.array([np.count_nonzero(codes == code) * step for code in range(first, last + 1)])
    return widths, int(np.count_nonzero(np.diff(codes) < 0))


# ------------------------------------------------------------
# wake-up
# ------------------------------------------------------------

def wake_time(codes, release, tolerance=2, settled_count=4):
    """Time from release to the first code within tolerance of the settled code."""
    if len(codes) <= settled_count:
        raise TraceError(f"{len(codes)} codes leave no settled value")
    settled = float(np.median([code for _, code in codes[-settled_count:]]))
    spread = max(abs(code - settled) for _, code in codes[-settled_count:])
    if spread > tolerance:
        raise TraceError(f"the last codes spread by {spread} LSB, so the code never settled")
    for when, code in codes:
        if when > release and abs(code - settled) <= tolerance:
            return when - release, settled
    raise TraceError("no code came within the tolerance")
