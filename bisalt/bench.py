# ------------------------------------------------------------
# bench.py  model, Monte Carlo and agreement command benches
# ------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import os
import re
import sys

import numpy as np

from bisalt import measure, model, post, spice

SEED = 1857
DRAWS = 1000
INL_LIMIT = 1.0                           # LSB, from the endpoint line
MC_STEPS_PER_LSB = 64                     # a code narrower than 1/64 LSB counts as missing
BANK_COMPARATORS = 32                     # comparators of mismatch_banks.sp


# ------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------

def characterise(folder, noise=True):
    """Model parameters from the block decks at the corner that signoff sets."""
    front = spice.simulate("model_frontend.sp", folder)
    inputs = np.array(spice.series(front, "input_p", 13))
    error_p = np.array(spice.series(front, "held_error_p", 13))
    inputs_n = np.array(spice.series(front, "input_n", 13))
    error_n = np.array(spice.series(front, "held_error_n", 13))
    steps = np.array(spice.series(front, "step", 2 * model.CAPACITORS))
    step_p, step_n = steps[:model.CAPACITORS], steps[model.CAPACITORS:]

    # both sides' tables on one rising grid of their own input
    order = np.argsort(inputs_n)
    if not np.allclose(inputs, inputs_n[order]):
        raise spice.SpiceError("the two sides were not held at the same levels")
    held_error = (error_p + error_n[order]) / 2

    # tau from the on-resistance, the source and the plate's whole capacitance
    switch = spice.simulate("switch_ron.sp", folder)
    table = measure.read_table(os.path.join(folder, "ron_vs_vin.txt"), 2, rows=50)
    ideal = np.concatenate([model.MOVED_UNITS, model.MOVED_UNITS]) * model.VREF / sum(model.UNITS)
    alpha = steps.sum() / ideal.sum()
    plate = switch["carray_pf"] * 1e-12 / alpha
    tau = (table[:, 1] + model.SOURCE_OHM) * plate

    comparator = spice.simulate("comparator_cm.sp", folder)
    levels = ("056", "060", "073", "088")
    offset = np.array([comparator[f"offset_{level}_mv"] for level in levels]) * 1e-3
    delay_cm = np.array([comparator[f"delay_{level}_ns"] for level in levels]) * 1e-9
    delay = np.array(spice.series(comparator, "delay_060_od", 4, "_ns")) * 1e-9
    delay_cm_shift = delay_cm - delay_cm[1]

    noise_rms = spice.simulate("noise.sp", folder)["input_noise_mv"] * 1e-3 if noise else 0.0

    parameters = model.Parameters(
        step_p=step_p, step_n=step_n,
        held_grid=inputs, held_error=held_error,
        tau_grid=table[:, 0], tau=tau,
        cm_grid=np.array([0.56, 0.60, 0.73, 0.88]), offset=offset,
        delay_grid=np.array([0.117e-3, 1.17e-3, 9.38e-3, 75e-3]), delay=delay,
        delay_cm_shift=delay_cm_shift, noise_rms=noise_rms)
    summary = {
        "alpha": alpha,
        "plate_pf": plate * 1e12,
        "tau_max_ns": tau.max() * 1e9,
        "held_bow_mv": 1e3 * (held_error.min() - (held_error[0] + held_error[-1]) / 2),
        "offset_060_mv": offset[1] * 1e3,
        "offset_shift_mv": (offset[3] - offset[1]) * 1e3,
        "delay_060_ns": delay[1] * 1e9,
    }
    if noise:
        summary["noise_mv"] = noise_rms * 1e3
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump({name: np.asarray(value).tolist() for name, value in dataclasses.asdict(parameters).items()},
                  handle, indent=1)
    return parameters, summary


# ------------------------------------------------------------
# Benches
# ------------------------------------------------------------

def sine_bench(folder):
    parameters, summary = characterise(folder)
    rng = np.random.default_rng(SEED)
    codes = model.sine_codes(parameters, rng)
    measure.write_codes(os.path.join(folder, "model_sine_codes.txt"), codes,
                        f"cycles={model.SINE_CYCLES}")
    figures = measure.spectrum(codes)
    if figures["signal_bin"] != model.SINE_CYCLES:
        raise measure.TraceError(f"the signal fell in bin {figures['signal_bin']}, not {model.SINE_CYCLES}")

    _, ramp = model.ramp_codes(parameters)
    measure.write_codes(os.path.join(folder, "model_ramp_codes.txt"), ramp,
                        f"steps_per_lsb={model.RAMP_STEPS_PER_LSB}")
    static = measure.linearity(ramp)
    return {"sndr_db": figures["sndr_db"], "sfdr_db": figures["sfdr_db"], "enob": figures["enob"],
            "dnl_worst_lsb": static["dnl_worst_lsb"], "inl_worst_lsb": static["inl_worst_lsb"],
            "missing_codes": static["missing_codes"], **summary}


def banks(folder):
    """Unit sigma (relative) and the offset's mean and covariance at 0.60 and 0.88 V."""
    figures = spice.simulate("mismatch_banks.sp", folder)
    units = np.array(spice.series(figures, "unit", 64, "_ff", first=1))
    start = np.array(spice.series(figures, "offset_0.60_", BANK_COMPARATORS, "_mv", first=1)) * 1e-3
    end = np.array(spice.series(figures, "offset_0.88_", BANK_COMPARATORS, "_mv", first=1)) * 1e-3
    pairs = np.stack([start, end])
    return units.std(ddof=1) / units.mean(), pairs.mean(axis=1), np.cov(pairs)


def draw(parameters, rng, unit_sigma, offset_mean, offset_cov):
    """One model draw: every capacitor's units and the comparator's offset line."""
    spread = unit_sigma / np.sqrt(np.array(model.UNITS, dtype=float))
    step_p = parameters.step_p * (1 + spread * rng.standard_normal(model.CAPACITORS))
    step_n = parameters.step_n * (1 + spread * rng.standard_normal(model.CAPACITORS))
    start, end = rng.multivariate_normal(offset_mean, offset_cov)
    slope = (end - start) / (0.88 - 0.60)
    offset = start + slope * (parameters.cm_grid - 0.60)
    return dataclasses.replace(parameters, step_p=step_p, step_n=step_n, offset=offset, noise_rms=0.0)


def monte_carlo_bench(folder):
    parameters, summary = characterise(folder, noise=False)
    unit_sigma, offset_mean, offset_cov = banks(folder)
    seed = SEED + int(os.environ.get("SIGNOFF_SEED") or 0)
    figures = monte_carlo(folder, parameters, unit_sigma, offset_mean, offset_cov, seed)
    figures["alpha"] = summary["alpha"]
    return figures


def monte_carlo(folder, parameters, unit_sigma, offset_mean, offset_cov, seed):
    """Yield of the model draws about one kit draw's parameters and spreads."""
    rng = np.random.default_rng(seed)
    passed = 0
    missing_draws = 0
    inl_worst = []
    with open(os.path.join(folder, "model_mc_draws.txt"), "w") as record:
        record.write(f"# seed {seed}: worst INL (LSB), worst DNL (LSB), missing codes\n")
        for _ in range(DRAWS):
            _, codes = model.ramp_codes(draw(parameters, rng, unit_sigma, offset_mean, offset_cov),
                                        MC_STEPS_PER_LSB)
            figures = measure.linearity(codes)
            inl = abs(figures["inl_worst_lsb"])
            inl_worst.append(inl)
            missing_draws += figures["missing_codes"] > 0
            passed += figures["missing_codes"] == 0 and inl <= INL_LIMIT
            record.write(f"{figures['inl_worst_lsb']:.4f} {figures['dnl_worst_lsb']:.4f} {figures['missing_codes']}\n")
    change = offset_cov[0, 0] + offset_cov[1, 1] - 2 * offset_cov[0, 1]
    return {"yield_pct": 100.0 * passed / DRAWS,
            "draws": DRAWS,
            "missing_code_draws": missing_draws,
            "inl_p99_lsb": float(np.percentile(inl_worst, 99)),
            "unit_sigma_pct": 100 * unit_sigma,
            "offset_sigma_mv": 1e3 * math.sqrt(offset_cov[0, 0]),
            "offset_change_sigma_mv": 1e3 * math.sqrt(max(change, 0.0)),
            "offset_mean_mv": 1e3 * offset_mean[0]}


def agreement_bench(folder, vdd):
    parameters, summary = characterise(folder, noise=False)
    spice.simulate("static.sp", folder)
    levels = post.static_levels(measure.read_trace(os.path.join(folder, "trace.txt")), vdd)
    differential = np.array([level for level, _ in levels])
    transistor = np.array([codes[-1] for _, codes in levels])
    predicted = model.convert_dc(parameters, model.VCM + differential / 2, model.VCM - differential / 2)
    difference = predicted - transistor
    with open(os.path.join(folder, "agreement.txt"), "w") as handle:
        handle.write("# input_v transistor model\n")
        for level, ours, theirs in zip(differential, transistor, predicted):
            handle.write(f"{level:.6f} {ours} {theirs}\n")
    ours = measure.endpoint(differential, predicted)
    theirs = measure.endpoint(differential, transistor)
    return {"code_rms_lsb": float(np.sqrt(np.mean(difference**2))),
            "code_max_lsb": float(np.max(np.abs(difference))),
            "code_mean_lsb": float(np.mean(difference)),
            "model_gain_error_pct": ours["gain_error_pct"],
            "transistor_gain_error_pct": theirs["gain_error_pct"],
            "alpha": summary["alpha"],
            "offset_060_mv": summary["offset_060_mv"]}


# ------------------------------------------------------------
# Transitions about chosen codes
# ------------------------------------------------------------
TRANSITION_CODES = (272, 512, 752)        # where the model puts the drawn DAC's largest DNL
TRANSITION_WIDTHS = 2                     # codes each side of the chosen one whose width is read
RAMP_START = 4.05e-6                      # transitions.sp holds its input until 4 us


def transitions_bench(folder, vdd):
    parameters, _ = characterise(folder, noise=False)
    inputs, codes = model.ramp_codes(parameters, MC_STEPS_PER_LSB)
    top = 2**measure.BITS - 1
    model_widths, _ = measure.code_widths(list(zip(inputs, codes)), 1, top - 1)
    width = model_widths.mean()
    centres = inputs[0] + np.cumsum(model_widths) - model_widths / 2 \
        + np.count_nonzero(codes == 0) * (inputs[1] - inputs[0])

    base = open(spice.assemble("transitions.sp", folder)).read()
    jobs = []
    for centre in TRANSITION_CODES:
        region = os.path.join(folder, f"code_{centre}")
        os.makedirs(region, exist_ok=True)
        text, found = re.subn(r"^\.param ramp_centre = .*$", f".param ramp_centre = {centres[centre - 1]:.9g}",
                              base, flags=re.M)
        if found != 1:
            raise spice.SpiceError("transitions.sp has no ramp_centre parameter")
        path = os.path.join(region, "transitions.sp")
        with open(path, "w") as handle:
            handle.write(text)
        jobs.append((path, region))
    spice.run_together(jobs)

    figures = {}
    rows = []
    for centre, (_, region) in zip(TRANSITION_CODES, jobs):
        trace = measure.read_trace(os.path.join(region, "trace.txt"))
        pairs = [(measure.input_at(trace, when - measure.SAMPLE_TO_VALID), code)
                 for when, code in measure.codes_at_valid(trace, vdd)
                 if when - measure.SAMPLE_TO_VALID > RAMP_START]
        first, last = centre - TRANSITION_WIDTHS, centre + TRANSITION_WIDTHS
        widths, falls = measure.code_widths(pairs, first, last)
        figures[f"falls_{centre}"] = falls
        for code, ours in zip(range(first, last + 1), widths / width):
            theirs = model_widths[code - 1] / width
            figures[f"width_{code}_lsb"] = ours
            figures[f"model_width_{code}_lsb"] = theirs
            rows.append((code, ours, theirs))
    transistor_dnl = np.array([ours - 1 for _, ours, _ in rows])
    model_dnl = np.array([theirs - 1 for _, _, theirs in rows])
    with open(os.path.join(folder, "transitions.txt"), "w") as handle:
        handle.write(f"# code, width on the transistors and in the model (LSB of {width * 1e3:.4f} mV)\n")
        handle.writelines(f"{code} {ours:.4f} {theirs:.4f}\n" for code, ours, theirs in rows)
    figures.update({"dnl_worst_lsb": measure.worst(transistor_dnl),
                    "model_dnl_worst_lsb": measure.worst(model_dnl),
                    "missing_codes": int(np.count_nonzero(transistor_dnl <= -1 + 1e-9)),
                    "model_lsb_mv": width * 1e3})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Command benches of the bisalt model")
    parser.add_argument("bench", choices=["model", "model_mc", "agreement", "transitions"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder (--dir or SIGNOFF_DIR)")
    try:
        if arguments.bench == "model":
            figures = sine_bench(arguments.dir)
        elif arguments.bench == "transitions":
            figures = transitions_bench(arguments.dir, float(os.environ["SIGNOFF_VDD"]))
        elif arguments.bench == "model_mc":
            figures = monte_carlo_bench(arguments.dir)
        else:
            figures = agreement_bench(arguments.dir, float(os.environ["SIGNOFF_VDD"]))
    except (spice.SpiceError, measure.TraceError, KeyError, OSError, ValueError) as error:
        print(f"{arguments.bench}: {error!r}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
