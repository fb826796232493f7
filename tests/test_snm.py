import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

import snm


def run(case, tmp_path, vdd="1.8"):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "snm.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "snm.py")], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_symmetric_butterfly(tmp_path):
    code, figures, _ = run("snm_symmetric.dat", tmp_path)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(675, abs=1)
    assert figures["rsnm_other_lobe_mv"] == pytest.approx(675, abs=1)


@pytest.mark.parametrize("case", ["snm_skewed.dat", "snm_skewed_swapped.dat", "snm_descending.dat"])
def test_smaller_lobe_is_taken_in_either_order(tmp_path, case):
    code, figures, _ = run(case, tmp_path)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(435, abs=1)
    assert figures["rsnm_other_lobe_mv"] == pytest.approx(735, abs=1)


def test_right_curve_is_read_with_swapped_axes():
    # the same transfer curve on both sides forms lobes only once the right one is mirrored about Q = QB
    drive = np.linspace(0, 1.8, 361)
    curve = np.clip(1.8 - 4 * (drive - 0.675), 0, 1.8)
    first, second = snm.lobes(drive, curve, curve)
    assert first == pytest.approx(0.675, abs=1e-3) and second == pytest.approx(0.675, abs=1e-3)


def test_rising_curve_fails():
    drive = np.linspace(0, 1.8, 361)
    curve = np.clip(1.8 - 4 * (drive - 0.675), 0, 1.8)
    with pytest.raises(snm.waveform.MeasError):
        snm.lobes(drive, 1.8 - curve, curve)


def test_one_state_only_gives_no_margin(tmp_path):
    code, figures, _ = run("snm_monostable.dat", tmp_path)
    assert code == 0
    assert figures["rsnm_mv"] <= 0


@pytest.mark.parametrize("case, message", [
    (None, "missing"),
    ("snm_truncated.dat", "fields"),
    ("snm_halfsweep.dat", "not across"),
    ("snm_garbled.dat", "not a number"),
    ("snm_repeated.dat", "strictly monotonic"),
    ("snm_cut.dat", "cut short"),
])
def test_bad_files_fail(tmp_path, case, message):
    code, figures, stderr = run(case, tmp_path)
    assert code != 0 and "rsnm_mv" not in figures
    assert stderr.startswith("snm: ") and stderr.count("\n") == 1 and message in stderr


def test_sweep_short_of_vdd_fails(tmp_path):
    code, figures, stderr = run("snm_symmetric.dat", tmp_path, vdd="1.98")
    assert code != 0 and "rsnm_mv" not in figures
