import shutil

import pytest

import outlatch
import waveform
from conftest import CASES


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "outlatch.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    outlatch.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_worst_of_both_reads(tmp_path, monkeypatch, capsys):
    figures = run("outlatch_known.dat", tmp_path, monkeypatch, capsys)
    assert figures["sao_to_q_ps"] == pytest.approx(380, abs=0.01)
    assert figures["sao_to_agree_ps"] == pytest.approx(500, abs=0.01)
    assert figures["q_hold_v"] == pytest.approx(1.8, abs=1e-6)


def test_a_droop_while_pgood_is_low_is_reported(tmp_path, monkeypatch, capsys):
    assert run("outlatch_droop.dat", tmp_path, monkeypatch, capsys)["q_hold_v"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("outlatch_swapped.dat", "no rise edge"),
    ("outlatch_early_agree.dat", "before Q0 moved"),
    ("outlatch_short.dat", "stops at"),
    ("outlatch_garbled.dat", "not a number"),
    (None, "missing"),
])
def test_bad_records_raise(case, message, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError, match=message):
        run(case, tmp_path, monkeypatch, capsys)
