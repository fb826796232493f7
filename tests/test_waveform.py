import pytest

import waveform
from conftest import CASES


def test_reads_columns_by_name():
    waves = waveform.load(CASES / "waveform_ramp.dat", ["v(a)", "V(B)"])
    assert waves.time[-1] == pytest.approx(4e-9)
    assert waves["v(b)"][2] == 0.0


def test_rise_and_fall_are_not_swapped():
    waves = waveform.load(CASES / "waveform_ramp.dat")
    rise = waveform.crossings(waves.time, waves["v(a)"], 0.9, "rise")
    fall = waveform.crossings(waves.time, waves["v(a)"], 0.9, "fall")
    assert rise == pytest.approx([1.5e-9])
    assert fall == pytest.approx([3.5e-9])


def test_first_crossing_window_and_miss():
    waves = waveform.load(CASES / "waveform_ramp.dat")
    assert waveform.first_crossing(waves.time, waves["v(b)"], 0.45, "rise", after=2e-9) == pytest.approx(3.25e-9)
    with pytest.raises(waveform.MeasError):
        waveform.first_crossing(waves.time, waves["v(b)"], 0.45, "rise", after=3.5e-9)


def test_average_of_a_known_pulse():
    waves = waveform.load(CASES / "waveform_ramp.dat")
    assert waveform.average(waves.time, waves["v(a)"], 0.0, 4e-9) == pytest.approx(0.9)
    with pytest.raises(waveform.MeasError):
        waveform.average(waves.time, waves["v(a)"], 0.0, 5e-9)


@pytest.mark.parametrize("name", ["waveform_truncated.dat", "waveform_nan.dat", "waveform_garbled.dat",
                                  "waveform_noheader.dat", "waveform_unordered.dat", "waveform_missing.dat"])
def test_bad_files_raise(name):
    with pytest.raises(waveform.MeasError):
        waveform.load(CASES / name)


def test_missing_column_raises():
    with pytest.raises(waveform.MeasError):
        waveform.load(CASES / "waveform_ramp.dat", ["v(c)"])


def test_emit_refuses_non_finite(capsys):
    waveform.emit("t_access_ns", 1.25)
    assert capsys.readouterr().out == "t_access_ns = 1.25\n"
    with pytest.raises(waveform.MeasError):
        waveform.emit("t_access_ns", float("nan"))


def test_steps_record_reads_to_its_end():
    waves = waveform.load(CASES / "waveform_steps.dat", ["v(a)"], until=4e-9)
    assert waveform.crossings(waves.time, waves["v(a)"], 0.9, "rise") == pytest.approx([1.5e-9])


def test_record_that_stops_early_raises():
    with pytest.raises(waveform.MeasError, match="stops at"):
        waveform.load(CASES / "waveform_steps.dat", until=5e-9)


@pytest.mark.parametrize("name, message", [("waveform_repeated.dat", "does not increase"),
                                           ("waveform_cut.dat", "cut short"),
                                           ("waveform_garbled_field.dat", "not a number")])
def test_damaged_records_raise(name, message):
    with pytest.raises(waveform.MeasError, match=message):
        waveform.load(CASES / name)


def test_a_sweep_may_run_down_but_not_repeat():
    assert waveform.load(CASES / "waveform_sweep_down.dat").time[-1] == 0.0
    with pytest.raises(waveform.MeasError, match="strictly monotonic"):
        waveform.load(CASES / "waveform_sweep_repeat.dat")
