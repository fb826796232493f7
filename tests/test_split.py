import shutil

import pytest

import split
import waveform
from conftest import CASES


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "split.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    split.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_split_and_terms(tmp_path, monkeypatch, capsys):
    figures = run("split_known.dat", tmp_path, monkeypatch, capsys)
    assert figures["split_mv"] == pytest.approx(800, abs=1)
    assert figures["replica_mv"] == pytest.approx(600, abs=1)
    assert figures["driver_mv"] == pytest.approx(200, abs=1)
    assert figures["term_ratio"] == pytest.approx(3, abs=0.02)
    assert figures["sae_delay_ps"] == pytest.approx(100, abs=1)
    assert figures["split_safe_mv"] == pytest.approx(1200, abs=1)
    assert figures["safe_over_fast"] == pytest.approx(1.5, abs=0.005)
    assert figures["swing_over_split"] == pytest.approx(1.25, abs=0.005)


def test_worst_swing_of_either_read(tmp_path, monkeypatch, capsys):
    # First read 1.4 V down over an 800 mV split; second read 2.2 V down over 1200 mV.
    first = run("split_first_swings_more.dat", tmp_path, monkeypatch, capsys)
    assert first["swing_over_split"] == pytest.approx(1.75, abs=0.005)
    second = run("split_second_swings_more.dat", tmp_path, monkeypatch, capsys)
    assert second["swing_over_split"] == pytest.approx(2.2 / 1.2, abs=0.005)


@pytest.mark.parametrize("case", ["split_early_sae.dat", "split_noprecharge.dat", "split_one_read.dat",
                                  "split_nodeta.dat", "split_truncated.dat", "split_garbled.dat", None])
def test_bad_records_raise(case, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError):
        run(case, tmp_path, monkeypatch, capsys)
