# ------------------------------------------------------------
# test_track_sndr.py  held-sample SNDR of the switch bench
# ------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
INDEX = np.arange(64)


def tone(cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * INDEX / 64 + phase)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "bisalt.post", "track"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def write_samples(folder, values):
    (folder / "track_samples.txt").write_text("".join(f"{v:.9e}\n" for v in values))


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# third harmonic of bin 29 aliases to bin 23, fifth to bin 17
def test_third_harmonic_and_dc(tmp_path):
    write_samples(tmp_path, 0.3 + tone(29, 1.1) + tone(87, 0.011, 0.4))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["track_sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["track_sfdr_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("third, fifth", [(0.004, 0.002), (0.002, 0.004)])
def test_sfdr_takes_the_larger_spur(tmp_path, third, fifth):
    write_samples(tmp_path, tone(29, 1.0) + tone(87, third) + tone(145, fifth))
    result = figures(run_script(tmp_path).stdout)
    expected_sndr = 10 * math.log10(1.0 / (third ** 2 + fifth ** 2))
    assert result["track_sndr_db"] == pytest.approx(expected_sndr, abs=0.01)
    assert result["track_sfdr_db"] == pytest.approx(20 * math.log10(1 / 0.004), abs=0.01)


def test_seeded_noise(tmp_path):
    noise = np.random.default_rng(7).normal(0, 1e-3, 64)
    spectrum = np.fft.rfft(noise)
    spectrum[[0, 29]] = 0
    noise = np.fft.irfft(spectrum, 64)
    signal = tone(29, 1.0)
    write_samples(tmp_path, signal + noise)
    expected = 10 * math.log10(np.sum(signal ** 2) / np.sum(noise ** 2))
    result = figures(run_script(tmp_path).stdout)
    assert result["track_sndr_db"] == pytest.approx(expected, abs=0.01)


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_line_fails(tmp_path):
    lines = [f"{v:.9e}" for v in tone(29, 1.0)]
    lines[17] = "0.12x4"
    (tmp_path / "track_samples.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_short_file_fails(tmp_path):
    write_samples(tmp_path, tone(29, 1.0)[:63])
    assert run_script(tmp_path).returncode != 0


def test_failed_measure_value_fails(tmp_path):
    values = tone(29, 1.0)
    values[5] = 1e9
    write_samples(tmp_path, values)
    assert run_script(tmp_path).returncode != 0
