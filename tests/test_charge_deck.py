import subprocess
import sys

import pytest

from conftest import ROOT


@pytest.mark.parametrize("deck, options", [("charge.sp", []), ("charge_extracted.sp", ["--extracted"])])
def test_committed_deck_is_its_generator_output(deck, options, tmp_path):
    output = tmp_path / deck
    subprocess.run([sys.executable, str(ROOT / "benches" / "charge_deck.py"), *options, str(output)], check=True)
    assert output.read_text() == (ROOT / "benches" / deck).read_text()


def test_extracted_deck_meters_the_core_at_its_pins():
    deck = (ROOT / "benches" / "charge_extracted.sp").read_text()
    assert "haust_core_metered" not in deck
    assert "rq_xcore_vddp VDDP VDDP_xcore" in deck
    assert "rq_xcore_vdd VDD VDD_xcore" in deck
