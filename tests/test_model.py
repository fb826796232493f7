import pytest

import model
import waveform

GOOD = """read address=15 clk_ns=32.5500 t_access_ns=1.520000 q=ffff
read address=0 clk_ns=42.5500 t_access_ns=1.530000 q=0000
cycles done
"""


def test_reads_in_order():
    reads = model.model_reads(GOOD)
    assert reads == [(15, 32.55, 1.52, 0xFFFF), (0, 42.55, 1.53, 0x0000)]


@pytest.mark.parametrize("text, message", [
    ("error: the read at 42.550 ns returned xxxx, not 0000\ncycles done\n", "returned xxxx"),
    (GOOD.replace("cycles done\n", ""), "end of its cycles"),
    (GOOD.replace("t_access_ns=1.530000", "t_access_ns=1.5.3"), "unreadable"),
    (GOOD.replace("q=0000", "q=00x0"), "unreadable"),
    ("", "end of its cycles"),
])
def test_bad_testbench_output_fails(text, message):
    with pytest.raises(waveform.MeasError, match=message):
        model.model_reads(text)


def test_speed(monkeypatch):
    for text, value in (("1.0", 1), ("0", 0)):
        monkeypatch.setenv("SIGNOFF_SPD", text)
        assert model.speed() == value
    monkeypatch.setenv("SIGNOFF_SPD", "0.5")
    with pytest.raises(waveform.MeasError, match="neither"):
        model.speed()
    monkeypatch.delenv("SIGNOFF_SPD")
    with pytest.raises(waveform.MeasError, match="not set"):
        model.speed()


def test_staging_takes_the_core_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt haust_core A B\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    deck = tmp_path / "deck.sp"
    # haust_done stands for a cell the deck keeps; the build products that cells/haust.spice
    # includes are not made before the tests run.
    deck.write_text("title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include cells/haust_done.spice\n"
                    ".include cells/haust_core.spice\n.include cells/haust_bitcell.spice\n"
                    ".include cells/haust_bitcell.spice\n.end\n")
    text = "\n".join(model.expand(deck, header, netlist, model.netlist_cells(netlist), set()))
    assert f".include {header}" in text
    assert f".include {netlist}" in text
    assert ".subckt haust_done " in text.lower()
    assert "cells/haust_core.spice left out" in text
    assert text.lower().count(".subckt haust_bitcell ") == 1
    assert ".subckt haust_core " not in text.lower()
    assert ".subckt haust_sa " not in text.lower()


@pytest.mark.parametrize("line, message", [
    (".include $SIGNOFF_OTHER", "unknown variable"),
    (".include cells/nothing_here.spice", "missing"),
])
def test_staging_refuses_what_it_cannot_include(tmp_path, line, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n{line}\n.end\n")
    with pytest.raises(waveform.MeasError, match=message):
        model.expand(deck, tmp_path / "h", tmp_path / "n", set(), set())
