import shutil

import pytest

import waveform
import wmargin
from conftest import CASES


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "wmargin.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    wmargin.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_write(tmp_path, monkeypatch, capsys):
    figures = run("wmargin_known.dat", tmp_path, monkeypatch, capsys)
    assert figures["pulse_ps"] == pytest.approx(2000, abs=0.1)
    assert figures["write_ps"] == pytest.approx(550, abs=0.1)
    assert figures["pulse_over_write"] == pytest.approx(2000 / 550, abs=1e-4)
    assert figures["held_drop_mv"] == pytest.approx(300, abs=0.01)
    assert figures["restore_ps"] == pytest.approx(550, abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("wmargin_unwritten.dat", "no fall edge"),
    ("wmargin_garbled.dat", "not a number"),
    (None, "missing"),
])
def test_bad_records_raise(case, message, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError, match=message):
        run(case, tmp_path, monkeypatch, capsys)
