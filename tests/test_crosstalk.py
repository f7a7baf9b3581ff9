# =============================================================================
# test_crosstalk.py      Known answers for the crosstalk script
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crosstalk  # noqa: E402
import runlog     # noqa: E402


def case(name):
    return os.path.join(ROOT, "tests", "cases", name)


def run(log):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "crosstalk.py"), log],
                          capture_output=True, text=True)


def records(name):
    path = case(name)
    return (runlog.read_records(path, "quiet", crosstalk.PAIR_FIELDS),
            runlog.read_records(path, "aggressor", crosstalk.PAIR_FIELDS),
            runlog.read_records(path, "scale", crosstalk.SCALE_FIELDS))


# known answer

def test_known_answer():
    result = crosstalk.crosstalk(*records("crosstalk_known.log"))
    assert result["full_scale_v"] == pytest.approx(0.9, abs=1e-9)
    assert result["out_quiet_v"] == pytest.approx(0.0109, abs=1e-9)
    assert result["out_aggressor_v"] == pytest.approx(0.0102, abs=1e-9)
    assert result["aggressor_swing_v"] == pytest.approx(1.25, abs=1e-9)
    assert result["col_shift_mv"] == pytest.approx(-1.5, abs=1e-9)
    assert result["fd0_shift_mv"] == pytest.approx(0.5, abs=1e-9)
    assert result["quiet_spread_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["crosstalk_pct"] == pytest.approx(-0.0025 / 0.9 / 1.25 * 100, abs=1e-9)
    assert result["crosstalk_magnitude_pct"] == pytest.approx(0.0025 / 0.9 / 1.25 * 100, abs=1e-9)


def test_write_scatter_is_taken_out():
    # moving one quiet pair's written level moves its output by the gain: no change
    quiet, aggressor, scale = records("crosstalk_known.log")
    before = crosstalk.crosstalk(quiet, aggressor, scale)["crosstalk_pct"]
    quiet[0]["written_signal"] -= 0.002
    quiet[0]["out"] += 0.9 * 0.002
    after = crosstalk.crosstalk(quiet, aggressor, scale)
    assert after["crosstalk_pct"] == pytest.approx(before, abs=1e-9)
    assert after["quiet_spread_mv"] == pytest.approx(0.0, abs=1e-9)


def test_cli_prints_figure():
    result = run(case("crosstalk_known.log"))
    assert result.returncode == 0
    assert "crosstalk_pct = -0.2222" in result.stdout
    assert "crosstalk_magnitude_pct = 0.2222" in result.stdout
    assert "full_scale_v = 0.90000" in result.stdout


# swapped signs

def test_swapped_pairs_flip_the_sign():
    quiet, aggressor, scale = records("crosstalk_known.log")
    forward = crosstalk.crosstalk(quiet, aggressor, scale)["crosstalk_pct"]
    fd1 = {"fd1_reset": aggressor[0]["fd1_reset"], "fd1_signal": aggressor[0]["fd1_signal"]}
    fd1_quiet = {"fd1_reset": quiet[0]["fd1_reset"], "fd1_signal": quiet[0]["fd1_signal"]}
    swapped_quiet = [dict(aggressor[0], **fd1_quiet)]
    swapped_aggressor = [dict(row, **fd1) for row in quiet]
    backward = crosstalk.crosstalk(swapped_quiet, swapped_aggressor, scale)
    assert forward < 0
    assert backward["crosstalk_pct"] == pytest.approx(-forward, abs=1e-9)
    assert backward["crosstalk_magnitude_pct"] == pytest.approx(-forward, abs=1e-9)


def test_inverted_scale_fails():
    quiet, aggressor, scale = records("crosstalk_known.log")
    for row in scale:
        row["fd0_reset"], row["fd0_signal"] = row["fd0_signal"], row["fd0_reset"]
    with pytest.raises(runlog.RecordError, match="inverted"):
        crosstalk.crosstalk(quiet, aggressor, scale)


def test_row_one_swinging_upward_fails():
    quiet, aggressor, scale = records("crosstalk_known.log")
    for row in aggressor:
        row["fd1_reset"], row["fd1_signal"] = row["fd1_signal"], row["fd1_reset"]
    with pytest.raises(runlog.RecordError, match="row 1 swings"):
        crosstalk.crosstalk(quiet, aggressor, scale)


# garbled or missing input

@pytest.mark.parametrize("name, words", [
    ("crosstalk_garbled.log", "needs 8 values"),
    ("crosstalk_missing.log", "no 'aggressor' record"),
    ("residual_known.log", "no 'quiet' record"),
    ("no_such_file.log", "is missing"),
])
def test_bad_input_fails(name, words):
    result = run(case(name))
    assert result.returncode != 0
    assert words in result.stderr


def test_one_scale_point_fails():
    quiet, aggressor, scale = records("crosstalk_known.log")
    with pytest.raises(runlog.RecordError, match="at least 2"):
        crosstalk.crosstalk(quiet, aggressor, scale[:1])
