import shutil

import pytest

import waveform
import wldrv
from conftest import CASES


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "wldrv.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    wldrv.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("case", ["wldrv_known.dat", "wldrv_replicas_swapped.dat"])
def test_known_delays_and_the_worst_replica_in_either_order(case, tmp_path, monkeypatch, capsys):
    figures = run(case, tmp_path, monkeypatch, capsys)
    assert figures["wlen_to_wl_ps"] == pytest.approx(200, abs=0.01)
    assert figures["wl_rise_ns"] == pytest.approx(0.08, abs=1e-5)
    assert figures["stop_to_wl_ps"] == pytest.approx(100, abs=0.01)
    assert figures["wlen_to_rwl_ps"] == pytest.approx(250, abs=0.01)
    assert figures["rwl_rise_ns"] == pytest.approx(0.16, abs=1e-5)
    assert figures["stop_to_rwl_ps"] == pytest.approx(120, abs=0.01)
    assert figures["stop_rows_ff"] == pytest.approx(100 / 1.8 - 10, abs=1e-3)
    assert figures["wl_clamp_ns"] == pytest.approx(0.42, abs=1e-5)


@pytest.mark.parametrize("case, message", [
    ("wldrv_stuck.dat", "end of the record"),
    ("wldrv_two_rows.dat", "only row 0"),
    ("wldrv_row_off.dat", "never on"),
    ("wldrv_inverted.dat", "rise edge"),
    ("wldrv_short.dat", "stops at"),
    ("wldrv_garbled.dat", "not a number"),
    (None, "missing"),
])
def test_bad_records_raise(case, message, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError, match=message):
        run(case, tmp_path, monkeypatch, capsys)
