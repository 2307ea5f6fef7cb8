import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from moorlc import cp_match
from moorlc.cp_match import DataError, judge, read_states
from moorlc.tech import kit_root

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

HAND = {"neither": 2.2903e-4, "up": 101.77, "dn": -102.33, "both": -0.55388}


def run_bench(folder, source, sink, leak=0.0, cell="cp_standin.spice", errors=False):
    """The cp bench deck by hand, on the stand-in cp of ideal switched sources; returns its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder)
    title, *rest = (ROOT / "benches/cp_match.sp").read_text().splitlines()
    values = f".param i_source={source}u i_sink={sink}u i_leak={leak}u"
    (folder / "run.sp").write_text("\n".join([title, values, f'.include "{CASES / cell}"', *rest]) + "\n")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert errors or not [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))], log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


# READING

def test_hand_file_reads_every_state():
    assert read_states(CASES / "cp_match_hand.data") == pytest.approx(HAND, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, message", [
    ("cp_match_garbled.data", "not a number"),
    ("cp_match_nan.data", "not finite"),
    ("cp_match_short_row.data", "3 columns, where 4"),
    ("cp_match_empty.data", "empty"),
    ("cp_match_swapped_header.data", "header"),
    ("cp_match_no_both.data", "no row for both"),
    ("cp_match_twice.data", "comes twice"),
    ("cp_match_half_up.data", "not an input state"),
    ("cp_match_absent.data", "can't be read"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(DataError, match=message):
        read_states(CASES / name)


# STATES

def test_hand_states_pass():
    assert judge(HAND) == {"net_both_ua": HAND["both"], "leak_ua": HAND["neither"]}


@pytest.mark.parametrize("state, value, message", [
    ("up", 49.99, "UP alone"),
    ("up", -101.77, "UP alone"),
    ("dn", -49.99, "DN alone"),
    ("dn", 102.33, "DN alone"),
    ("both", 10.01, "together"),
    ("both", -10.01, "together"),
    ("neither", 1.01, "neither"),
    ("neither", -1.01, "neither"),
])
def test_state_just_past_its_bound_fails(state, value, message):
    with pytest.raises(DataError, match=message):
        judge(HAND | {state: value})


@pytest.mark.parametrize("state, value", [
    ("up", 50.01), ("dn", -50.01), ("both", 9.99), ("both", -9.99), ("neither", 0.99), ("neither", -0.99),
])
def test_state_just_inside_its_bound_passes(state, value):
    judge(HAND | {state: value})


def test_main_fails_on_swapped_direction(tmp_path, capsys):
    shutil.copy(CASES / "cp_match_swapped.data", tmp_path / cp_match.DATA_FILE)
    assert cp_match.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out and "UP alone" in captured.err


def test_main_fails_when_the_file_is_missing(tmp_path, capsys):
    assert cp_match.main([str(tmp_path)]) == 1
    assert "can't be read" in capsys.readouterr().err


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cp_match.main([]) == 2


# BENCH ON THE STAND-IN

@pytest.mark.parametrize("source, sink", [(102.51, 97.49), (97.49, 102.51)])
def test_bench_mismatch_just_past_5_pct_matches_the_hand_figure(tmp_path, source, sink):
    # 200 x 5.02 / 200 = 5.02 %, either way round
    figures = run_bench(tmp_path, source, sink)
    assert figures["i_up_ua"] == pytest.approx(source, rel=1e-6)
    assert figures["i_dn_ua"] == pytest.approx(sink, rel=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(5.02, rel=1e-5)
    assert cp_match.main([str(tmp_path)]) == 0


def test_bench_data_feeds_the_post_script(tmp_path, capsys):
    run_bench(tmp_path, 100.0, 100.0, leak=0.5)
    assert read_states(tmp_path / cp_match.DATA_FILE) == pytest.approx(
        {"neither": -0.5, "up": 99.5, "dn": -100.5, "both": -0.5}, rel=1e-6)
    assert cp_match.main([str(tmp_path)]) == 0
    assert "leak_ua = -0.5" in capsys.readouterr().out


def test_bench_with_a_reversed_sink_fails_the_post_script(tmp_path, capsys):
    # The deck's own figures come out, so the post script is what must refuse the run
    figures = run_bench(tmp_path, 100.0, -80.0)
    assert figures["i_dn_ua"] == pytest.approx(-80.0, rel=1e-6)
    assert cp_match.main([str(tmp_path)]) == 1
    assert "DN alone" in capsys.readouterr().err


def test_bench_with_up_active_low_fails_when_neither_is_asserted(tmp_path, capsys):
    # Design review C4: such a pump sources its full current while the phase detector idles. With DN alone
    # the two currents cancel, so the deck's mismatch divides by zero and ngspice voids the run as well.
    run_bench(tmp_path, 100.0, 100.0, cell="cp_standin_up_low.spice", errors=True)
    assert cp_match.read_states(tmp_path / cp_match.DATA_FILE)["neither"] == pytest.approx(100.0, rel=1e-6)
    assert cp_match.main([str(tmp_path)]) == 1
    assert "UP alone" in capsys.readouterr().err
