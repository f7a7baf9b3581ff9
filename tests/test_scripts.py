# =============================================================================
# test_scripts.py      Known answers for the measurement scripts
# =============================================================================

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import noise     # noqa: E402
import pattern   # noqa: E402
import psrr      # noqa: E402
import residual  # noqa: E402
import runlog    # noqa: E402


def case(name):
    return os.path.join(ROOT, "tests", "cases", name)


def run(script, log):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), log],
                          capture_output=True, text=True)


# pattern error

def test_pattern_known_answer():
    reads = runlog.read_records(case("pattern_row0.log"), "read", pattern.FIELDS)
    worst, gains = pattern.pattern_error(reads)
    assert worst == pytest.approx(0.5, abs=1e-3)
    assert gains[0] == pytest.approx(0.9, abs=1e-6)
    assert gains[1] == pytest.approx(0.9, abs=1e-9)


def test_pattern_worst_row_in_both_orders():
    reads = runlog.read_records(case("pattern_row1.log"), "read", pattern.FIELDS)
    forward, _ = pattern.pattern_error(reads)
    backward, _ = pattern.pattern_error(list(reversed(reads)))
    assert forward == pytest.approx(1.0, abs=1e-3)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_pattern_sign_of_swing():
    reads = runlog.read_records(case("pattern_row0.log"), "read", pattern.FIELDS)
    for read in reads:
        read["fd_reset"], read["fd_signal"] = read["fd_signal"], read["fd_reset"]
    _, gains = pattern.pattern_error(reads)
    assert gains[0] == pytest.approx(-0.9, abs=1e-6)


def test_pattern_cli_prints_figure():
    result = run("pattern.py", case("pattern_row0.log"))
    assert result.returncode == 0
    assert "pattern_error_pct = 0.5000" in result.stdout


@pytest.mark.parametrize("name, words", [
    ("pattern_missing.log", "missing"),
    ("pattern_garbled.log", "needs 6 values"),
    ("no_such_file.log", "is missing"),
])
def test_pattern_bad_input_fails(name, words):
    result = run("pattern.py", case(name))
    assert result.returncode != 0
    assert words in result.stderr


def test_pattern_twice_read_fails():
    reads = runlog.read_records(case("pattern_row0.log"), "read", pattern.FIELDS)
    with pytest.raises(runlog.RecordError, match="twice"):
        pattern.pattern_error(reads + reads[:1])


# linearity residual

def test_residual_known_answer():
    points = runlog.read_records(case("residual_known.log"), "point", residual.FIELDS)
    pct, gain, swing = residual.residual(points)
    assert pct == pytest.approx(0.9 / 0.63, abs=1e-4)
    assert gain == pytest.approx(0.9, abs=1e-6)
    assert swing == pytest.approx(0.7, abs=1e-9)


def test_residual_order_does_not_matter():
    points = runlog.read_records(case("residual_known.log"), "point", residual.FIELDS)
    assert residual.residual(points)[0] == pytest.approx(residual.residual(points[::-1])[0], abs=1e-12)


def test_residual_too_few_points_fails():
    result = run("residual.py", case("pattern_row0.log"))
    assert result.returncode != 0
    assert "sweep points" in result.stderr


# supply rejection

def psrr_figures(name):
    result = run("psrr.py", case(name))
    assert result.returncode == 0, result.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("name, suffix, tone_uv, shared_uv, db", [
    ("psrr_known.log", "", 100.0, 300.0, 40.0),
    ("psrr_vddh_known.log", "_vddh", 50.0, 200.0, 52.04),
])
def test_psrr_known_answer(name, suffix, tone_uv, shared_uv, db):
    figures = psrr_figures(name)
    assert set(figures) == {f"out_tone{suffix}_uv", f"out_shared{suffix}_uv", f"rejection{suffix}_db"}
    assert figures[f"out_tone{suffix}_uv"] == pytest.approx(tone_uv, rel=1e-4)
    assert figures[f"out_shared{suffix}_uv"] == pytest.approx(shared_uv, rel=1e-4)
    assert figures[f"rejection{suffix}_db"] == pytest.approx(db, abs=0.01)


def test_psrr_tone_part_is_half_the_difference():
    # the shared sine is three times the tone part, so a sum taken for the
    # difference, or a missing half, reads far off
    phases = [22.5 * i for i in range(8)]
    shared = [3e-4 * math.cos(math.radians(p) + 1.1) for p in phases]
    tone = [1e-4 * math.cos(math.radians(p) - 0.7) for p in phases]
    plus = [{"phase_deg": p, "out": s + t} for p, s, t in zip(phases, shared, tone)]
    minus = [{"phase_deg": p, "out": s - t} for p, s, t in zip(phases, shared, tone)]
    tone_part, shared_part = psrr.split_runs(plus, minus)
    assert psrr.fitted_amplitude(tone_part) == pytest.approx(1e-4, rel=1e-6)
    assert psrr.fitted_amplitude(shared_part) == pytest.approx(3e-4, rel=1e-6)
    # the runs in the other order flip the tone part's sign, not its size
    flipped, _ = psrr.split_runs(minus, plus)
    assert [f["out"] for f in flipped] == pytest.approx([-t["out"] for t in tone_part])
    assert psrr.fitted_amplitude(flipped) == pytest.approx(1e-4, rel=1e-6)


def test_psrr_phase_off_peak_is_not_underestimated():
    # four phases 45 degrees from the peak: the largest reading is 0.71 of the amplitude
    phases = [45.0 + 90.0 * i for i in range(4)]
    pairs = [{"phase_deg": p, "out": 1e-4 * math.cos(math.radians(p))} for p in phases]
    assert max(abs(p["out"]) for p in pairs) == pytest.approx(0.7071e-4, rel=1e-3)
    assert psrr.fitted_amplitude(pairs) == pytest.approx(1e-4, rel=1e-6)


@pytest.mark.parametrize("name, words", [
    ("psrr_three_phases.log", "distinct tone phases"),
    ("psrr_no_tone.log", "'tone' record"),
    ("psrr_both_supplies.log", "both supplies"),
    ("psrr_misaligned.log", "do not line up"),
    ("psrr_short_run.log", "do not line up"),
    ("psrr_missing_run.log", "each sign"),
])
def test_psrr_bad_input_fails(name, words):
    result = run("psrr.py", case(name))
    assert result.returncode != 0
    assert words in result.stderr


# read noise

def run_noise(folder, temp="27"):
    environment = dict(os.environ, SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise.py"),
                           case(os.path.join(folder, "run.log"))],
                          capture_output=True, text=True, env=environment)


def test_noise_sc_terms_known_answer():
    # kT at 27 C is 4.144e-21 J; unequal capacitors catch a swapped CF and CS_N
    terms = noise.sc_terms(1e-12, 0.5e-12, 2e-12, 27.0)
    assert terms["plate"] == pytest.approx(8.288e-9, rel=1e-3)
    assert terms["reference side"] == pytest.approx(16.576e-9, rel=1e-3)
    assert terms["auto-zero"] == pytest.approx(12.432e-9, rel=1e-3)


def test_noise_sc_terms_of_the_dds_at_85c():
    # 0.55 pF units: 0.19 mV for the auto-zero on XP and XN, 0.13 mV for CS_N
    terms = noise.sc_terms(0.55e-12, 0.55e-12, 0.55e-12, 85.0)
    assert math.sqrt(terms["auto-zero"]) == pytest.approx(189.6e-6, rel=1e-3)
    assert math.sqrt(terms["reference side"]) == pytest.approx(134.1e-6, rel=1e-3)


def test_noise_known_answer():
    # 300 uV across CS twice, with 64.4 uV of kT/C a sample on each of the four 1 pF terms
    terms = noise.sc_terms(1e-12, 1e-12, 1e-12, 27.0)
    assert noise.read_noise(300e-6, 1.0, terms) == pytest.approx(461.7e-6, rel=1e-3)
    assert noise.read_noise(300e-6, 2.0, terms) == pytest.approx(461.7e-6 / 2, rel=1e-3)


def test_noise_plate_network_left_out():
    devices = noise.device_parts(noise.read_parts(case("noise_known/noise_parts.txt")))
    assert len(devices) == 6
    assert noise.sampled_power(devices) == pytest.approx(8.5e-8, rel=1e-6)


def test_noise_shares_count_each_device_once():
    devices = noise.device_parts(noise.read_parts(case("noise_known/noise_parts.txt")))
    terms = noise.sc_terms(1e-12, 1e-12, 1e-12, 27.0)
    result = noise.shares(devices, terms)
    assert result["row load"] == pytest.approx(22.15, abs=0.01)
    assert result["conveyor"] == pytest.approx(39.38, abs=0.01)
    assert result["replica"] == pytest.approx(19.69, abs=0.01)
    assert result["SC stage"] == pytest.approx(18.78, abs=0.01)
    assert result["pixel"] == pytest.approx(0.0, abs=0.01)


def test_noise_cli():
    result = run_noise("noise_known")
    assert result.returncode == 0, result.stderr
    assert "read_noise_mv = 0.4507" in result.stdout
    assert "share_sc_stage_pct = 18.78" in result.stdout
    assert "conversion_gain_uv_per_e = 80.11" in result.stdout
    assert "read_noise_e = 5.63" in result.stdout


def test_noise_conversion_gain_known_answer():
    assert noise.conversion_gain(2e-15) == pytest.approx(80.109e-6, rel=1e-4)
    assert noise.conversion_gain(4e-15) == pytest.approx(40.055e-6, rel=1e-4)


def test_noise_kept_device_not_finite_fails():
    with pytest.raises(noise.runlog.RecordError, match="not finite"):
        noise.sampled_power({"m.xconv.xm3": float("nan")})


@pytest.mark.parametrize("folder, temp, words", [
    ("noise_no_total", "27", "no onoise_total"),
    ("noise_known", "", "SIGNOFF_TEMP"),
    ("noise_no_caps", "27", "one 'noise_caps'"),
    ("noise_caps_garbled", "27", "'noise_caps' needs 3 values"),
    ("noise_no_fd_cap", "27", "one 'noise_fd_cap'"),
    ("noise_fd_cap_zero", "27", "FD capacitance must be positive"),
])
def test_noise_bad_input_fails(folder, temp, words):
    result = run_noise(folder, temp)
    assert result.returncode != 0
    assert words in result.stderr
