import shutil
import subprocess
import sys

import pytest

import swrite
import waveform
from conftest import CASES, ROOT


def run(case, tmp_path, monkeypatch, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "swrite.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    swrite.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("case, worst", [("swrite_known.dat", 5), ("swrite_swapped.dat", 20)])
def test_known_levels_and_the_worst_cell_in_either_order(case, worst, tmp_path, monkeypatch, capsys):
    figures = run(case, tmp_path, monkeypatch, capsys)
    assert figures["wl_margin_mv"] == pytest.approx(300, abs=0.01)
    assert figures["wl_margin_median_mv"] == pytest.approx(600, abs=0.01)
    assert figures["worst_cell"] == worst
    assert figures["unwritten"] == 0


def test_a_cell_that_never_flips_gets_the_ramp_top(tmp_path, monkeypatch, capsys):
    figures = run("swrite_unwritten.dat", tmp_path, monkeypatch, capsys)
    assert figures["wl_margin_mv"] == pytest.approx(-400, abs=0.01)
    assert figures["worst_cell"] == 7
    assert figures["unwritten"] == 2


@pytest.mark.parametrize("case, message", [
    ("swrite_returned.dat", "cell 9 flipped but ends"),
    ("swrite_starts_low.dat", "cell 3 starts"),
    ("swrite_low_wordline.dat", "below VDD"),
    ("swrite_garbled.dat", "not a number"),
    (None, "missing"),
])
def test_bad_records_raise(case, message, tmp_path, monkeypatch, capsys):
    with pytest.raises(waveform.MeasError, match=message):
        run(case, tmp_path, monkeypatch, capsys)


def test_committed_deck_is_its_generator_output(tmp_path):
    output = tmp_path / "swrite.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "swrite_deck.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "benches" / "swrite.sp").read_text()
