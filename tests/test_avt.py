import os
import shutil
import subprocess
import sys

import pytest

import avt
import waveform
from conftest import CASES, ROOT


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "avt.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    avt.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_pairs_give_the_pooled_fit(tmp_path, monkeypatch, capsys):
    figures = run("avt_known.dat", tmp_path, monkeypatch, capsys)
    assert figures["avt_mv_um"] == pytest.approx(5.5227, abs=1e-3)
    assert figures["sigma_small_mv"] == pytest.approx(6.0 / 1.05**0.5, rel=1e-4)
    assert figures["sigma_large_mv"] == pytest.approx(5.0 / 2.1**0.5, rel=1e-4)


def test_areas_are_not_swapped():
    waves = waveform.load(CASES / "avt_known.dat")
    offsets = {label: avt.pair_offsets(waves, label) for label in avt.AREAS}
    fitted, _ = avt.fit(offsets)
    swapped, _ = avt.fit({"small": offsets["large"], "large": offsets["small"]})
    assert fitted == pytest.approx(5.5227e-3, abs=1e-6)
    assert swapped != pytest.approx(fitted, rel=0.1)


@pytest.mark.parametrize("case", ["avt_identical.dat", "avt_few.dat", "avt_unbiased.dat",
                                  "avt_truncated.dat", None])
def test_bad_records_raise(case, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError):
        run(case, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("case, message", [("avt_repeated.dat", "does not increase"),
                                           ("avt_cut.dat", "cut short"),
                                           ("avt_garbled.dat", "not a number")])
def test_damaged_records_end_in_one_line(case, message, tmp_path):
    shutil.copy(CASES / case, tmp_path / "avt.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "avt.py")], env=env, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("avt: ") and result.stderr.count("\n") == 1 and message in result.stderr
