import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def run(script, bench, case, tmp_path, vdd="1.8"):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / f"{bench}.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, str(ROOT / "meas" / script)], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("case, errors, missing", [
    ("macro_checker_good.dat", 0, 0),
    ("macro_checker_flip.dat", 1, 0),
    ("macro_checker_nodone.dat", 16, 1),
    ("macro_checker_hold.dat", 16, 0),
])
def test_checker_counts(tmp_path, case, errors, missing):
    code, figures, _ = run("checker.py", "checker", case, tmp_path)
    assert code == 0
    assert figures["errors"] == errors
    assert figures["missing_done"] == missing
    assert figures["bits_checked"] == 768


@pytest.mark.parametrize("case, glitches, missing, errors", [
    ("macro_checker_good.dat", 0, 0, 0),
    ("macro_checker_glitch.dat", 2, 0, 0),     # one dip is a fall and a rise too many
    ("macro_checker_nodone.dat", 0, 1, 16),    # a missing rise is no glitch, but the read fails
    ("macro_checker_swap.dat", 0, 1, 16),      # DONE rises at CLK and falls at the end
])
def test_checker_done_edges(tmp_path, case, glitches, missing, errors):
    code, figures, _ = run("checker.py", "checker", case, tmp_path)
    assert code == 0
    assert figures["done_glitches"] == glitches
    assert figures["missing_done"] == missing
    assert figures["errors"] == errors


def test_checker_hold_errors_are_counted_apart(tmp_path):
    _, figures, _ = run("checker.py", "checker", "macro_checker_hold.dat", tmp_path)
    assert figures["hold_errors"] == 16 and figures["read_errors"] == 0


@pytest.mark.parametrize("case", ["macro_access_late15.dat", "macro_access_late0.dat"])
def test_access_takes_the_worst_read_in_either_order(tmp_path, case):
    code, figures, _ = run("access.py", "access", case, tmp_path)
    assert code == 0
    assert figures["t_access_ns"] == pytest.approx(2.0, abs=0.002)
    assert figures["t_access_best_ns"] == pytest.approx(1.15, abs=0.002)
    # DONE starts 0.8 ns after the last Q edge ends, and each edge lasts 50 ps.
    assert figures["q_to_done_ns"] == pytest.approx(0.85, abs=0.002)
    assert figures["clk_to_wlen_ns"] == pytest.approx(0.7, abs=0.002)
    assert figures["done_glitches"] == 0


def test_access_refuses_wrong_data(tmp_path):
    code, figures, stderr = run("access.py", "access", "macro_access_inverted.dat", tmp_path)
    assert code != 0 and "t_access_ns" not in figures
    assert "returned" in stderr


def test_wake_time(tmp_path):
    code, figures, _ = run("wake.py", "wake", "macro_wake_good.dat", tmp_path)
    assert code == 0
    # PD's 50 ps edge is half through at 25 ps; the read's CLK is half through 0.55 ns after PD starts to fall.
    assert figures["t_wake_ns"] == pytest.approx(0.55 + 1.5 - 0.025, abs=0.002)


@pytest.mark.parametrize("case", ["macro_wake_full.dat", "macro_wake_full_late.dat"])
def test_wake_refuses_a_full_vddp(tmp_path, case):
    code, figures, stderr = run("wake.py", "wake", case, tmp_path)
    assert code != 0 and not figures
    assert stderr.startswith("wake: ") and "VDDP" in stderr and len(stderr.strip().splitlines()) == 1


def test_wake_reads_every_wakeup(tmp_path):
    code, figures, _ = run("wake.py", "wake", "macro_wake_good.dat", tmp_path)
    assert code == 0
    assert figures["wake_errors"] == 0 and figures["done_glitches"] == 0
    # 15 accesses, of which 13 are reads of 16 bits.
    assert figures["wake_bits_checked"] == 13 * 16


def test_wake_counts_a_wrong_bit_in_a_later_wakeup(tmp_path):
    code, figures, _ = run("wake.py", "wake", "macro_wake_flip.dat", tmp_path)
    assert code == 0
    assert figures["wake_errors"] == 1
    assert figures["t_wake_ns"] == pytest.approx(0.55 + 1.5 - 0.025, abs=0.002)


@pytest.mark.parametrize("case, errors, glitches", [
    ("macro_duty_good.dat", 0, 0),
    ("macro_duty_glitch.dat", 0, 2),
    ("macro_duty_flip.dat", 1, 0),
])
def test_duty(tmp_path, case, errors, glitches):
    code, figures, _ = run("duty.py", "duty", case, tmp_path)
    assert code == 0
    assert figures["errors"] == errors
    assert figures["done_glitches"] == glitches
    assert figures["bits_checked"] == 288


@pytest.mark.parametrize("case, lost, early, glitches", [
    ("macro_ctrlwake_good.dat", 0, 0, 0),
    ("macro_ctrlwake_lost.dat", 1, 0, 0),
    ("macro_ctrlwake_early.dat", 0, 1, 0),
    ("macro_ctrlwake_glitch.dat", 0, 0, 2),
])
def test_ctrlwake(tmp_path, case, lost, early, glitches):
    code, figures, _ = run("ctrlwake.py", "ctrlwake", case, tmp_path)
    assert code == 0
    assert figures["lost_edges"] == lost
    assert figures["extra_starts"] == 0
    assert figures["early_starts"] == early
    assert figures["ready_glitches"] == glitches
    assert figures["wakeups"] == 41


def test_pd_current_sign_and_scale(tmp_path):
    code, figures, _ = run("pdcur.py", "pdcur", "macro_pdcur_good.dat", tmp_path)
    assert code == 0
    assert figures["i_pd_ua"] == pytest.approx(5.5, rel=1e-3)
    assert figures["i_pd_vdd_ua"] == pytest.approx(4.0, rel=1e-3)


def test_average_current(tmp_path):
    code, figures, _ = run("avgcur.py", "avgcur", "macro_avgcur_good.dat", tmp_path)
    assert code == 0
    assert figures["i_avg_ma"] == pytest.approx(0.25, rel=1e-3)
    assert figures["errors"] == 0


@pytest.mark.parametrize("case, errors", [
    ("macro_wpattern_good.dat", 0),
    ("macro_wpattern_flip.dat", 1),
    ("macro_wpattern_hold.dat", 16),    # a write that moves every Q bit
])
def test_write_pattern(tmp_path, case, errors):
    code, figures, _ = run("wpattern.py", "wpattern", case, tmp_path)
    assert code == 0
    assert figures["errors"] == errors
    assert figures["missing_done"] == 0 and figures["done_glitches"] == 0
    assert figures["bits_checked"] == 96
    # A read's DONE rises 0.8 ns after its last Q edge, which ends 1.525 ns after CLK, and each
    # ramp is 50 ps; a write's DONE comes sooner.
    assert figures["slowest_done_ns"] == pytest.approx(1.525 + 0.8 + 0.025, abs=0.002)


SCRIPTS = [("checker.py", "checker", "macro_checker_good.dat"), ("access.py", "access", "macro_access_late0.dat"),
           ("wake.py", "wake", "macro_wake_good.dat"), ("pdcur.py", "pdcur", "macro_pdcur_good.dat"),
           ("avgcur.py", "avgcur", "macro_avgcur_good.dat"), ("duty.py", "duty", "macro_duty_good.dat"),
           ("ctrlwake.py", "ctrlwake", "macro_ctrlwake_good.dat"),
           ("handshake.py", "handshake", "macro_handshake_good.dat"),
           ("wpattern.py", "wpattern", "macro_wpattern_good.dat")]


def one_line_error(stderr, bench):
    return stderr.startswith(f"{bench}: ") and len(stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("script, bench, case", SCRIPTS + [("decode.py", "decode", None)])
def test_missing_record_fails(tmp_path, script, bench, case):
    code, figures, stderr = run(script, bench, None, tmp_path)
    assert code != 0 and not figures
    assert "missing" in stderr and one_line_error(stderr, bench)


@pytest.mark.parametrize("script, bench, case", SCRIPTS)
def test_truncated_record_fails(tmp_path, script, bench, case):
    lines = (CASES / case).read_text().splitlines()
    (tmp_path / f"{bench}.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, figures, stderr = run(script, bench, None, tmp_path)
    assert code != 0 and not figures
    assert one_line_error(stderr, bench)


@pytest.mark.parametrize("script, bench, case", SCRIPTS)
def test_garbled_record_fails(tmp_path, script, bench, case):
    lines = (CASES / case).read_text().splitlines()
    fields = lines[len(lines) // 3].split()
    fields[3] = "0.9x"
    lines[len(lines) // 3] = " ".join(fields)
    (tmp_path / f"{bench}.dat").write_text("\n".join(lines) + "\n")
    code, figures, stderr = run(script, bench, None, tmp_path)
    assert code != 0 and not figures
    assert one_line_error(stderr, bench)


@pytest.mark.parametrize("script, bench, case", SCRIPTS)
def test_record_cut_inside_its_last_row_fails(tmp_path, script, bench, case):
    text = (CASES / case).read_text().rstrip("\n")
    (tmp_path / f"{bench}.dat").write_text(text[: text.rfind(" ")] + "\n")
    code, figures, stderr = run(script, bench, None, tmp_path)
    assert code != 0 and not figures
    assert one_line_error(stderr, bench)


def test_missing_vdd_fails(tmp_path):
    shutil.copy(CASES / "macro_checker_good.dat", tmp_path / "checker.dat")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "checker.py")], env=env, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_handshake_follows_the_registered_host(tmp_path):
    code, figures, _ = run("handshake.py", "handshake", "macro_handshake_good.dat", tmp_path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["reads_after_write"] >= 2
    assert figures["cycle_ns"] == pytest.approx(4.0, abs=0.01)


def test_handshake_counts_a_wrong_bit(tmp_path):
    code, figures, _ = run("handshake.py", "handshake", "macro_handshake_flip.dat", tmp_path)
    assert code == 0
    assert figures["errors"] == 1


def test_handshake_missing_record_fails(tmp_path):
    code, figures, stderr = run("handshake.py", "handshake", None, tmp_path)
    assert code != 0 and not figures and "missing" in stderr
