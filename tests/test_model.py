# =============================================================================
# test_model.py      Known answers for the model fit and agreement
# =============================================================================

import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model   # noqa: E402


def triode_points(beta, threshold, theta):
    gate = numpy.concatenate([numpy.linspace(0.7, 1.8, 23)] * 2)
    drain = numpy.concatenate([numpy.full(23, 0.40), numpy.full(23, 0.36)])
    return gate, drain, model.triode((beta, threshold, theta), gate, drain)


def sweep(outs, levels=None):
    levels = levels or [(1.7, 1.7 - 0.05 * index) for index in range(len(outs))]
    return [{"fd_reset": r, "fd_signal": s, "out": out} for (r, s), out in zip(levels, outs)]


# triode fit

def test_triode_fit_known_answer():
    params, worst = model.fit_triode(*triode_points(20e-6, 0.05, 0.08))
    assert params[0] == pytest.approx(20e-6, rel=1e-6)
    assert params[1] == pytest.approx(0.05, abs=1e-6)
    assert params[2] == pytest.approx(0.08, abs=1e-6)
    assert worst < 1e-6


def test_triode_fit_keeps_scale():
    params, _ = model.fit_triode(*triode_points(40e-6, -0.1, 0.15))
    assert params[0] == pytest.approx(40e-6, rel=1e-6)
    assert params[1] == pytest.approx(-0.1, abs=1e-6)
    assert params[2] == pytest.approx(0.15, abs=1e-6)


def test_triode_fit_needs_rising_current():
    gate, drain, current = triode_points(20e-6, 0.05, 0.08)
    with pytest.raises(model.FitError):
        model.fit_triode(gate, drain, current[::-1].copy())


def test_triode_fit_needs_points():
    gate, drain, current = triode_points(20e-6, 0.05, 0.08)
    with pytest.raises(model.FitError):
        model.fit_triode(gate[:3], drain[:3], current[:3])


# agreement

def test_agreement_known_answer():
    transistor = sweep([-0.5 + 0.1 * index for index in range(11)])
    ours = sweep([point["out"] for point in transistor])
    ours[4]["out"] += 0.005
    assert model.agreement(transistor, ours) == pytest.approx(0.5, abs=1e-9)


def test_agreement_worst_in_both_orders():
    transistor = sweep([-0.5 + 0.1 * index for index in range(11)])
    ours = sweep([point["out"] for point in transistor])
    ours[0]["out"] -= 0.002
    ours[10]["out"] += 0.008
    forward = model.agreement(transistor, ours)
    backward = model.agreement(transistor[::-1], ours[::-1])
    assert forward == pytest.approx(0.8, abs=1e-9)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_agreement_sign():
    transistor = sweep([-0.5 + 0.1 * index for index in range(11)])
    ours = sweep([-point["out"] for point in transistor])
    assert model.agreement(transistor, ours) == pytest.approx(100.0, abs=1e-9)


def test_agreement_other_levels_fail():
    transistor = sweep([-0.5 + 0.1 * index for index in range(11)])
    ours = sweep([point["out"] for point in transistor])
    ours[3]["fd_signal"] += 0.01
    with pytest.raises(model.FitError):
        model.agreement(transistor, ours)


def test_agreement_missing_points_fail():
    transistor = sweep([-0.5 + 0.1 * index for index in range(11)])
    with pytest.raises(model.FitError):
        model.agreement(transistor, transistor[:10])
    with pytest.raises(model.FitError):
        model.agreement(transistor[:4], transistor[:4])


def test_agreement_flat_output_fails():
    transistor = sweep([0.1] * 11)
    with pytest.raises(model.FitError):
        model.agreement(transistor, transistor)


# data files and the command

def test_columns_count_checked(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("1 2 3\n4 5 6\n")
    assert model.columns(str(path), 3).shape == (2, 3)
    with pytest.raises(model.FitError):
        model.columns(str(path), 4)
    with pytest.raises(model.FitError):
        model.columns(str(tmp_path / "absent.txt"), 3)


def test_command_needs_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "agreement_pct" not in result.stdout


# time average

def test_mean_over_unequal_steps():
    time = numpy.array([0.0, 1.0, 1.5, 4.0])
    wave = 2.0 * time
    assert model.mean_over(time, wave) == pytest.approx(4.0, abs=1e-12)


def test_mean_over_needs_a_span():
    with pytest.raises(model.FitError):
        model.mean_over(numpy.array([1.0]), numpy.array([2.0]))


# the comparison's shorter sweep

def test_sweep_shortened_from_the_linearity_deck():
    with open(os.path.join(ROOT, "benches", "linearity.sp"), encoding="utf-8") as handle:
        body = model.shortened_sweep(handle.read())
    assert "points=6 step=0.2" in body and "let last = 8" in body and "tran 2n 21u " in body


def test_sweep_not_shortened_from_another_deck_fails():
    with pytest.raises(model.FitError):
        model.shortened_sweep(".param points=21 step=0.05\ntran 2n 60u uic\n")
