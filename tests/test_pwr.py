import shutil

import pytest

import pwr
import waveform
from conftest import CASES


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "pwr.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    pwr.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_entry_and_wake(tmp_path, monkeypatch, capsys):
    figures = run("pwr_known.dat", tmp_path, monkeypatch, capsys)
    assert figures["clamp_on_ps"] == pytest.approx(100, abs=0.01)
    assert figures["pgood_off_ps"] == pytest.approx(150, abs=0.01)
    assert figures["vddp_empty_ns"] == pytest.approx(8.5, abs=1e-4)
    assert figures["wake_ns"] == pytest.approx(7.0, abs=1e-4)
    assert figures["clamp_off_ns"] == pytest.approx(7.2, abs=1e-4)
    assert figures["inrush_ma"] == pytest.approx(1.5, abs=1e-4)
    assert figures["vddp_load_pf"] == pytest.approx(1.0, abs=0.01)
    assert figures["vddp_at_pgood_pct"] == pytest.approx(100, abs=1e-4)
    assert figures["droop_pct"] == pytest.approx(5.0, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("pwr_not_empty.dat", "does not start empty"),
    ("pwr_not_up.dat", "not powered up"),
    ("pwr_swapped.dat", "no rise edge"),
    ("pwr_short.dat", "stops at"),
    ("pwr_garbled.dat", "not a number"),
    (None, "missing"),
])
def test_bad_records_raise(case, message, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError, match=message):
        run(case, tmp_path, monkeypatch, capsys)
