# ------------------------------------------------------------
# model.py  behavioural model of the BSS converter
# ------------------------------------------------------------
import argparse
import dataclasses
import importlib.util
import json
import math
import os
import sys

import numpy as np

from bisalt import measure

VREF = 1.2
VCM = VREF / 2
LSB = measure.LSB
WEIGHTS = (480, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1)
CAPACITORS = 10
SAMPLE_RATE = 1e6
CLOCK_PERIOD = 62.5e-9
DECISION_WINDOW = CLOCK_PERIOD / 2          # clkc high phase
SOURCE_OHM = 100.0


def shared_units():
    """Units of c0 to c9, from the table that the DAC generator and the layout script read."""
    path = os.path.join(os.path.dirname(__file__), os.pardir, "cells", "gen_cdac.py")
    spec = importlib.util.spec_from_file_location("gen_cdac", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return tuple(module.UNITS)


UNITS = shared_units()
MOVED_UNITS = tuple(UNITS[:-1]) + (UNITS[-1] / 2,)    # c9 moves from vref to vcm


# ------------------------------------------------------------
# Parameters
# ------------------------------------------------------------

@dataclasses.dataclass
class Parameters:
    step_p: np.ndarray                    # top-plate step of each move on side p (V, differential)
    step_n: np.ndarray                    # the same on side n
    held_grid: np.ndarray                 # single-ended input of the held-sample table (V)
    held_error: np.ndarray                # held top plate minus input at DC (V)
    tau_grid: np.ndarray                  # single-ended input of the tracking table (V)
    tau: np.ndarray                       # tracking time constant (s)
    cm_grid: np.ndarray                   # comparator common mode (V)
    offset: np.ndarray                    # input at which the decision flips (V)
    delay_grid: np.ndarray                # overdrive of the delay table (V)
    delay: np.ndarray                     # decision delay at 0.6 V common mode (s)
    delay_cm_shift: np.ndarray            # delay change against common mode at 0.5 LSB (s)
    noise_rms: float = 0.0                # input-referred comparator noise (V)

    def __post_init__(self):
        for grid, table in (("held_grid", "held_error"), ("tau_grid", "tau"), ("cm_grid", "offset"),
                            ("delay_grid", "delay"), ("cm_grid", "delay_cm_shift")):
            points = np.asarray(getattr(self, grid), dtype=float)
            values = np.asarray(getattr(self, table), dtype=float)
            if points.ndim != 1 or points.size < 2 or values.shape != points.shape:
                raise ValueError(f"{table} needs one value for each of at least two points of {grid}")
            if np.any(np.diff(points) <= 0):
                raise ValueError(f"{grid} does not rise, so the model cannot interpolate {table}")

    @classmethod
    def ideal(cls):
        unit = 2 * LSB
        steps = np.array(MOVED_UNITS) * unit
        grid = np.array([0.0, VREF])
        return cls(step_p=steps.copy(), step_n=steps.copy(),
                   held_grid=grid, held_error=np.zeros(2),
                   tau_grid=grid, tau=np.zeros(2),
                   cm_grid=grid, offset=np.zeros(2),
                   delay_grid=np.array([1e-9, 1.0]), delay=np.zeros(2),
                   delay_cm_shift=np.zeros(2))

    @classmethod
    def load(cls, path):
        """Parameters from the model_parameters.json of a model bench run."""
        with open(path) as handle:
            values = json.load(handle)
        return cls(**{name: value if name == "noise_rms" else np.array(value) for name, value in values.items()})

    def offset_at(self, common_mode):
        return np.interp(common_mode, self.cm_grid, self.offset)

    def delay_at(self, overdrive, common_mode):
        """Delay against log overdrive, shifted by its change along the common mode."""
        grid = np.log(self.delay_grid)
        log_overdrive = np.log(np.maximum(np.abs(overdrive), 1e-30))
        base = np.interp(log_overdrive, grid, self.delay)

        # below the table the latch regenerates from a smaller start, one
        # time constant for each factor e of overdrive
        regeneration = (self.delay[0] - self.delay[1]) / (grid[1] - grid[0])
        base = np.where(log_overdrive < grid[0], self.delay[0] + regeneration * (grid[0] - log_overdrive), base)
        return base + np.interp(common_mode, self.cm_grid, self.delay_cm_shift)


# ------------------------------------------------------------
# Sampling
# ------------------------------------------------------------

def held_sample(parameters, vin, slope=0.0):
    """Top plate at the switch opening for an input vin moving at slope (V/s).

    A first-order track through the switch lags the input by tau(vin) * slope,
    and the opening adds the DC error of the held-sample table (charge of the
    switch channels, Cp and the drivers).
    """
    lag = np.interp(vin, parameters.tau_grid, parameters.tau) * slope
    error = np.interp(vin, parameters.held_grid, parameters.held_error)
    return vin - lag + error


# ------------------------------------------------------------
# Conversion
# ------------------------------------------------------------

def convert(parameters, top_p, top_n, rng=None):
    """Codes for held top plates (arrays, V): eleven BSS decisions and their weights.

    d0 raises the lower plate by c0. d1 to d9 lower the higher plate by its
    capacitor, c5 repeating c4 for the redundancy, and d10 only decides. A
    decision that the latch has not resolved by the falling clock edge leaves
    the latch as it was, which is the previous decision.
    """
    top_p = np.array(top_p, dtype=float)
    top_n = np.array(top_n, dtype=float)
    code = np.zeros(top_p.shape, dtype=int)
    latch = np.zeros(top_p.shape, dtype=bool)
    for index, weight in enumerate(WEIGHTS):
        common_mode = (top_p + top_n) / 2
        overdrive = top_p - top_n - parameters.offset_at(common_mode)
        if rng is not None and parameters.noise_rms > 0:
            overdrive = overdrive + parameters.noise_rms * rng.standard_normal(top_p.shape)
        resolved = parameters.delay_at(overdrive, common_mode) <= DECISION_WINDOW
        decision = np.where(resolved, overdrive > 0, latch)
        latch = decision
        code += weight * decision
        if index == 0:
            top_n = top_n + np.where(decision, parameters.step_n[0], 0.0)
            top_p = top_p + np.where(decision, 0.0, parameters.step_p[0])
        elif index < CAPACITORS:
            top_p = top_p - np.where(decision, parameters.step_p[index], 0.0)
            top_n = top_n - np.where(decision, 0.0, parameters.step_n[index])
    return code


def convert_dc(parameters, vin_p, vin_n, rng=None):
    """Codes for DC inputs on both sides."""
    return convert(parameters, held_sample(parameters, np.asarray(vin_p, dtype=float)),
                   held_sample(parameters, np.asarray(vin_n, dtype=float)), rng)


# ------------------------------------------------------------
# Sine record
# ------------------------------------------------------------
SINE_SAMPLES = 4096
SINE_CYCLES = 1857                        # coherent, nearest 29/64 of the sample rate
SINE_DBFS = -0.5


def sine_codes(parameters, rng, samples=SINE_SAMPLES, cycles=SINE_CYCLES, dbfs=SINE_DBFS):
    """Codes of a coherent differential sine about vcm."""
    amplitude = VREF * 10 ** (dbfs / 20)              # differential peak, full scale is vref
    omega = 2 * math.pi * cycles / samples * SAMPLE_RATE
    when = np.arange(samples) / SAMPLE_RATE
    half = amplitude / 2 * np.sin(omega * when)
    slope = amplitude / 2 * omega * np.cos(omega * when)
    top_p = held_sample(parameters, VCM + half, slope)
    top_n = held_sample(parameters, VCM - half, -slope)
    return convert(parameters, top_p, top_n, rng)


# ------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------
RAMP_STEPS_PER_LSB = 64


def ramp_codes(parameters, steps_per_lsb=RAMP_STEPS_PER_LSB):
    """(inputs, codes) of a fine differential DC ramp over full scale and beyond the offset."""
    span = 2 * VREF + 8 * LSB + 2 * np.max(np.abs(parameters.offset))
    count = int(round(span / LSB * steps_per_lsb)) + 1
    differential = np.linspace(-span / 2, span / 2, count)
    return differential, convert_dc(parameters, VCM + differential / 2, VCM - differential / 2)


# ------------------------------------------------------------
# Vectors for the logic bench
# ------------------------------------------------------------
VECTOR_SEED = 20261225


def vector_inputs(rng, count=96):
    """Differential held inputs (V): ends, beyond full scale, near zero, both signs, random."""
    fixed = [-1.3, -VREF, -VREF + LSB / 4, -0.6, -LSB, -LSB / 2, -1e-6, 0.0, 1e-6, LSB / 2, LSB,
             0.6, VREF - LSB / 4, VREF, 1.3]
    random = rng.uniform(-1.25 * VREF, 1.25 * VREF, count - len(fixed))
    return np.concatenate([fixed, random])


def write_vectors(path, count=96, seed=VECTOR_SEED):
    """Ideal steps and (held_p, held_n, code) in microvolts about vcm, for the logic bench."""
    ideal = Parameters.ideal()
    ideal.step_p = np.round(ideal.step_p * 1e6)
    ideal.step_n = np.round(ideal.step_n * 1e6)
    rng = np.random.default_rng(seed)
    differential = np.round(vector_inputs(rng, count) * 1e6)
    held_p = np.round(differential / 2)
    held_n = held_p - differential
    codes = convert(ideal, held_p, held_n)
    with open(path, "w") as handle:
        handle.write(f"# generated by bisalt.model: ideal steps, {count} conversions, seed {seed}\n")
        handle.write(" ".join(str(int(step)) for step in np.concatenate([ideal.step_p, ideal.step_n])) + "\n")
        for p, n, code in zip(held_p, held_n, codes):
            handle.write(f"{int(p)} {int(n)} {int(code)}\n")
    return len(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bisalt behavioural model")
    commands = parser.add_subparsers(dest="command", required=True)
    vectors = commands.add_parser("vectors", help="write the logic bench's vector file")
    vectors.add_argument("path")
    vectors.add_argument("--count", type=int, default=96)
    arguments = parser.parse_args(argv)
    if arguments.command == "vectors":
        count = write_vectors(arguments.path, arguments.count)
        print(f"{count} conversions written to {arguments.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
