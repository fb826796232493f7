import pytest

import ctrl

NAMES = ("failures", "checks", "unknowns")

OUTPUT = """failure at 12.500 ns: fill, fast read of word 3: Q was 00ff, expected ff00
host rule pd_in_access: flagged 1 times
unknowns = 0
failures = 1
checks = 254
"""


def test_figures_and_notes_in_order():
    figures, notes = ctrl.parse(OUTPUT, NAMES, "bench")
    assert figures == {"failures": 1, "checks": 254, "unknowns": 0}
    assert notes == ["failure at 12.500 ns: fill, fast read of word 3: Q was 00ff, expected ff00",
                     "host rule pd_in_access: flagged 1 times"]


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("checks = 254\n", ""), "no checks line"),
    (OUTPUT.replace("unknowns = 0", "unknowns = x"), "not a count"),
    (OUTPUT.replace("failures = 1", "failures = -1"), "not a count"),
    (OUTPUT.replace("checks = 254", "checks = 2.5e2"), "not a count"),
    (OUTPUT + "failures = 0\n", "printed twice"),
    (OUTPUT.replace("failures = 1", "failures: 1"), "unparsed figure line"),
    ("", "no failures, checks, unknowns line"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(ctrl.BenchError, match=message):
        ctrl.parse(text, NAMES, "bench")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ctrl.BenchError, match="iverilog is not on PATH"):
        ctrl.simulate(tmp_path, "ctrl_typical", ctrl.BENCH)
