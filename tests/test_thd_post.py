import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import thd_post  # noqa: E402

COUNT = thd_post.SAMPLES


def _tone(harmonics, amplitude=0.8, phase=0.3):
    """Samples of 25 MS/s x 31/32 with the given {harmonic: dBc}, as the bench takes them."""
    k = np.arange(COUNT)
    angle = -2 * math.pi * k / COUNT + phase
    record = amplitude * np.sin(angle)
    for harmonic, level in harmonics.items():
        record += amplitude * 10 ** (level / 20) * np.sin(harmonic * angle + 0.7 * harmonic)
    return record


def _write(folder, early, late):
    index = np.arange(COUNT)
    table = np.column_stack([index, early, index, late])
    np.savetxt(folder / "thd_samples.txt", table)


def _run(folder):
    return subprocess.run([sys.executable, str(BENCHES / "thd_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def _figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


# KNOWN ANSWERS
def test_single_harmonic():
    assert thd_post.thd_dbc(_tone({3: -60})) == pytest.approx(-60, abs=0.01)


def test_two_harmonics_add_in_power():
    expected = 10 * math.log10(10 ** -6 + 10 ** -7)
    assert thd_post.thd_dbc(_tone({2: -70, 3: -60})) == pytest.approx(expected, abs=0.01)


def test_tenth_harmonic_counts_and_eleventh_does_not():
    assert thd_post.thd_dbc(_tone({10: -65, 11: -120})) == pytest.approx(-65, abs=0.01)


def test_tone_in_the_wrong_bin_is_refused():
    angle = 2 * math.pi * 3 * np.arange(COUNT) / COUNT
    with pytest.raises(thd_post.GarbledSamples):
        thd_post.thd_dbc(np.sin(angle) + 1e-4 * np.sin(2 * angle))


# WORSE OF THE TWO READS
@pytest.mark.parametrize("early_level, late_level", [(-60, -75), (-75, -60)])
def test_worse_read_is_printed(tmp_path, early_level, late_level):
    _write(tmp_path, _tone({3: early_level}), _tone({3: late_level}))
    done = _run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = _figures(done.stdout)
    assert figures["thd_early_dbc"] == pytest.approx(early_level, abs=0.01)
    assert figures["thd_late_dbc"] == pytest.approx(late_level, abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(-60, abs=0.01)


# BROKEN INPUT
def test_missing_file_fails(tmp_path):
    done = _run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_truncated_file_fails(tmp_path):
    _write(tmp_path, _tone({3: -60}), _tone({3: -60}))
    lines = (tmp_path / "thd_samples.txt").read_text().splitlines()
    (tmp_path / "thd_samples.txt").write_text("\n".join(lines[:20]) + "\n")
    assert _run(tmp_path).returncode != 0


def test_text_in_file_fails(tmp_path):
    (tmp_path / "thd_samples.txt").write_text("Error: no such vector\n")
    assert _run(tmp_path).returncode != 0


def test_value_that_is_not_finite_fails(tmp_path):
    early = _tone({3: -60})
    early[5] = np.nan
    _write(tmp_path, early, _tone({3: -60}))
    assert _run(tmp_path).returncode != 0


def test_rows_out_of_order_fail(tmp_path):
    _write(tmp_path, _tone({3: -60}), _tone({3: -60}))
    table = np.loadtxt(tmp_path / "thd_samples.txt")
    np.savetxt(tmp_path / "thd_samples.txt", table[::-1])
    assert _run(tmp_path).returncode != 0
