# ------------------------------------------------------------
# test_model.py  model conversion and its linearity code
# ------------------------------------------------------------
import dataclasses
import math
import os

import numpy as np
import pytest

from bisalt import measure, model

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return measure.read_codes(os.path.join(CASES, name))


# ------------------------------------------------------------
# SNDR, DNL and INL on recorded codes
# ------------------------------------------------------------

def test_sine_of_known_sndr():
    # 500 codes of signal, a 5-code third harmonic and rounding (1/12 LSB^2)
    expected = 10 * math.log10(500**2 / 2 / (5**2 / 2 + 1 / 12))
    figures = measure.spectrum(case("sine_harmonic.codes"))
    assert figures["signal_bin"] == 1857
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(100), abs=0.1)


def test_ramp_with_one_missing_code():
    figures = measure.linearity(case("ramp_missing_700.codes"))
    assert figures["missing_codes"] == 1
    assert figures["dnl"][700 - 1] == pytest.approx(-1.0)
    assert figures["dnl"][701 - 1] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("name", ["ramp_wide_first.codes", "ramp_narrow_first.codes"])
def test_dnl_worst_over_unequal_values(name):
    # one code of 6 samples and one of 1, against 4 for the others
    figures = measure.linearity(case(name))
    width = (1020 * 4 + 6 + 1) / 1022
    assert figures["dnl_worst_lsb"] == pytest.approx(1 / width - 1, abs=1e-9)
    assert figures["missing_codes"] == 0


def test_truncated_record_fails(tmp_path):
    with pytest.raises(measure.TraceError, match="last line"):
        case("sine_truncated.codes")

    # cut after a whole line, the count in the header still catches it
    lines = open(os.path.join(CASES, "sine_harmonic.codes")).read().splitlines(keepends=True)
    (tmp_path / "short.codes").write_text("".join(lines[:2000]))
    with pytest.raises(measure.TraceError, match="header gives 4096"):
        measure.read_codes(tmp_path / "short.codes")


def test_record_cut_inside_its_last_line_fails():
    with pytest.raises(measure.TraceError, match="last line"):
        case("ramp_cut_last_line.codes")


@pytest.mark.parametrize("outside", [-1, 1024])
def test_linearity_refuses_codes_out_of_range(outside):
    codes = np.concatenate([np.arange(2**measure.BITS).repeat(4), [outside]])
    with pytest.raises(measure.TraceError, match="outside 0 to 1023"):
        measure.linearity(codes)


def test_ramp_must_overrange():
    with pytest.raises(measure.TraceError, match="both end codes"):
        measure.linearity(np.arange(1, 1023).repeat(4))


# ------------------------------------------------------------
# model conversion
# ------------------------------------------------------------

@pytest.mark.parametrize("grid", ["held_grid", "tau_grid", "cm_grid", "delay_grid"])
def test_parameters_refuse_a_falling_grid(grid):
    ideal = model.Parameters.ideal()
    with pytest.raises(ValueError, match="does not rise"):
        dataclasses.replace(ideal, **{grid: getattr(ideal, grid)[::-1].copy()})


def test_ideal_model_has_every_code_and_flat_linearity():
    _, codes = model.ramp_codes(model.Parameters.ideal())
    figures = measure.linearity(codes)
    assert figures["missing_codes"] == 0
    assert abs(figures["dnl_worst_lsb"]) < 0.07
    assert abs(figures["inl_worst_lsb"]) < 0.07


def test_ideal_model_codes_at_midscale():
    parameters = model.Parameters.ideal()
    codes = model.convert(parameters, np.array([model.LSB * 0.4, -model.LSB * 0.4]), np.zeros(2))
    assert list(codes) == [512, 511]


def test_short_redundant_capacitor_misses_codes():
    parameters = model.Parameters.ideal()
    short = parameters.step_p.copy()
    short[5] *= 7 / 8
    _, codes = model.ramp_codes(dataclasses.replace(parameters, step_p=short, step_n=short))
    assert measure.linearity(codes)["missing_codes"] > 0


def test_offset_moves_codes_and_not_linearity():
    parameters = model.Parameters.ideal()
    shifted = dataclasses.replace(parameters, offset=np.full(2, 3 * model.LSB))
    _, plain = model.ramp_codes(parameters)
    _, moved = model.ramp_codes(shifted)
    assert plain.mean() - moved.mean() == pytest.approx(3, abs=0.1)
    assert measure.linearity(moved)["missing_codes"] == 0


def test_vectors_match_the_model(tmp_path):
    path = tmp_path / "vectors.txt"
    model.write_vectors(path, count=40)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    steps = [int(word) for word in lines[1].split()]
    assert len(steps) == 20 and steps[0] == 562500
    codes = [int(line.split()[2]) for line in lines[2:]]
    assert len(codes) == 40 and min(codes) == 0 and max(codes) == 1023
