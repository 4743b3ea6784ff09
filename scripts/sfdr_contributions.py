# ------------------------------------------------------------
# sfdr_contributions.py  model SFDR with one error source removed
# ------------------------------------------------------------
"""Usage: PYTHONPATH=. python3 scripts/sfdr_contributions.py RUN/model_parameters.json

The parameters are those that a model bench run wrote, for example
`signoff sim signoff/bisalt.toml model --corner ss_cold --out build/sim_model`.
Every case is noise-free and converts the model bench's 4096-sample sine.
"""
import dataclasses
import math
import sys

import numpy as np

from bisalt import measure, model

FRONT_END_SAMPLES = 64
FRONT_END_CYCLES = 29


def cases(parameters):
    base = dataclasses.replace(parameters, noise_rms=0.0)
    moved = np.array(model.MOVED_UNITS, dtype=float)

    # ratio errors out, the array's gain kept
    def even(steps):
        return moved / moved.sum() * steps.sum()

    return {
        "noise-free model": base,
        "tracking tau zero": dataclasses.replace(base, tau=np.zeros_like(base.tau)),
        "DAC steps in ideal ratio": dataclasses.replace(base, step_p=even(base.step_p), step_n=even(base.step_n)),
        "held-sample error zero": dataclasses.replace(base, held_error=np.zeros_like(base.held_error)),
    }


def front_end_sfdr(parameters, samples=FRONT_END_SAMPLES, cycles=FRONT_END_CYCLES):
    """SFDR of the held differential samples alone, before any conversion."""
    amplitude = model.VREF * 10 ** (model.SINE_DBFS / 20)
    omega = 2 * math.pi * cycles / samples * model.SAMPLE_RATE
    when = np.arange(samples) / model.SAMPLE_RATE
    half = amplitude / 2 * np.sin(omega * when)
    slope = amplitude / 2 * omega * np.cos(omega * when)
    held = (model.held_sample(parameters, model.VCM + half, slope)
            - model.held_sample(parameters, model.VCM - half, -slope))
    return measure.spectrum(held)["sfdr_db"]


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    parameters = model.Parameters.load(argv[0])
    print(f"{'case':<28} {'SNDR dB':>8} {'SFDR dB':>8}")
    for name, case in cases(parameters).items():
        figures = measure.spectrum(model.sine_codes(case, None))
        print(f"{name:<28} {figures['sndr_db']:8.2f} {figures['sfdr_db']:8.2f}")
    print(f"front end alone, {FRONT_END_SAMPLES} samples at {FRONT_END_CYCLES}/{FRONT_END_SAMPLES} of fs: "
          f"SFDR {front_end_sfdr(parameters):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
