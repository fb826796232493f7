import os
import shutil
import subprocess
import sys

import pytest

import offset
import waveform
from conftest import CASES, ROOT


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "offset.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    offset.main()
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "offset_mv"
    return float(value)


@pytest.mark.parametrize("case, expected", [("offset_positive.dat", 7.44375),
                                            ("offset_negative.dat", -4.74375),
                                            ("offset_shuffled.dat", 7.44375)])
def test_offset_is_the_middle_of_the_last_bracket(case, expected, tmp_path, monkeypatch, capsys):
    assert run(case, tmp_path, monkeypatch, capsys) == pytest.approx(expected, abs=1e-9)


def test_swapped_outputs_are_caught():
    waves = waveform.load(CASES / "offset_positive.dat")
    inputs, decided = offset.decisions(waves, 1.8)
    assert offset.offset(inputs, decided) == pytest.approx(7.44375)
    with pytest.raises(waveform.MeasError):
        offset.offset(inputs, -decided)


@pytest.mark.parametrize("case", ["offset_unresolved.dat", "offset_nosae.dat", "offset_nonmonotonic.dat",
                                  "offset_outside.dat", "offset_coarse.dat", "offset_garbled.dat", None])
def test_bad_records_raise(case, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError):
        run(case, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("case, message", [("offset_repeated.dat", "strictly monotonic"),
                                           ("offset_cut.dat", "cut short"),
                                           ("offset_garbled.dat", "not a number")])
def test_damaged_records_end_in_one_line(case, message, tmp_path):
    shutil.copy(CASES / case, tmp_path / "offset.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "offset.py")], env=env, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("offset: ") and result.stderr.count("\n") == 1 and message in result.stderr
