# =============================================================================
# test_stress.py      Known answers for the device stress script
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import runlog    # noqa: E402
import stress    # noqa: E402


def case(name):
    return os.path.join(ROOT, "tests", "cases", name)


def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "stress.py"), *arguments],
                          capture_output=True, text=True)


# devices from the listing

def test_listing_classes_and_nodes():
    devices = stress.read_devices(case("stress_listing.txt"))
    assert [(name.split(".")[2], kind) for name, kind, _ in devices] == [
        ("xm1", "1v8"), ("xm2", "1v8"), ("xm0", "5v"), ("xpd1", "5v")]
    assert devices[2][2] == ["vrst", "rst", "fd", "0"]
    assert devices[3][2] == ["0", "pd1"]


def test_listing_pairs_skip_ground_and_shorts():
    text = stress.control(stress.read_devices(case("stress_listing.txt")))
    lines = [line for line in text.splitlines() if line.startswith("let pair")]
    # nfet: 6 pairs less source to bulk (both ground); pfet: 6 less source to bulk
    # (both vdd); 5 V nfet: 6; diode: 1
    assert len(lines) == 5 + 5 + 6 + 1
    assert "let pair = vecmax(abs(v(in)))" in lines
    assert "let pair = vecmax(abs(v(out)-v(vdd)))" in lines
    assert not any("v(0)" in line for line in lines)


def test_listing_unknown_model_fails():
    with pytest.raises(runlog.RecordError):
        stress.read_devices(case("stress_unknown_model.txt"))


def test_listing_missing_fails():
    result = run("pairs", case("no_such_listing.txt"), os.devnull)
    assert result.returncode != 0


# worst pair of each class

def test_worst_known_answer():
    found = stress.worst(stress.read_pairs(case("stress_run.log")))
    assert found["1v8"][0] == pytest.approx(1.99)
    assert found["1v8"][1].endswith("pfet_01v8_lvt")
    assert found["5v"][0] == pytest.approx(4.9)
    assert found["5v"][2:] == ("rst", "0")


def test_worst_in_both_orders():
    pairs = stress.read_pairs(case("stress_run.log"))
    assert stress.worst(pairs) == stress.worst(list(reversed(pairs)))


def test_worst_needs_both_classes():
    pairs = [pair for pair in stress.read_pairs(case("stress_run.log")) if pair[0] == "1v8"]
    with pytest.raises(runlog.RecordError):
        stress.worst(pairs)


def test_report_prints_figures():
    result = run(case("stress_run.log"))
    assert result.returncode == 0
    assert "stress_1v8_v = 1.9900" in result.stdout
    assert "stress_5v_v = 4.9000" in result.stdout


def test_report_garbled_fails():
    result = run(case("stress_garbled.log"))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_report_missing_fails():
    result = run(case("no_such_run.log"))
    assert result.returncode != 0


def test_listing_foreign_device_fails():
    with pytest.raises(runlog.RecordError):
        stress.read_devices(case("stress_foreign.txt"))


# time and node voltages of each peak

def test_peak_known_answer():
    pairs = stress.read_pairs(case("stress_peaks.log"))
    top = stress.ranking(pairs, "1v8", 12)
    assert [pair[1].split(".")[1] for pair in top] == ["xa", "xa", "xb"]
    assert top[0][4] == pytest.approx(2.081)
    assert top[0][5] == pytest.approx((1.2345e-6, 2.081, 0.0))
    assert top[1][5][1] == pytest.approx(-0.06)


def test_ranking_one_pair_a_device_in_both_orders():
    pairs = stress.read_pairs(case("stress_peaks.log"))
    for order in (pairs, list(reversed(pairs))):
        top = stress.ranking(order, "1v8", 12)
        assert [pair[4] for pair in top] == pytest.approx([2.081, 2.04, 1.99])
        assert stress.ranking(order, "5v", 12)[0][2:4] == ("rst", "0")


def test_report_prints_peaks():
    result = run(case("stress_peaks.log"))
    assert result.returncode == 0
    assert "stress_1v8_v = 2.0810" in result.stdout
    assert "between out (-0.0600 V) and vdd (1.9800 V) at 3.5000 us" in result.stdout


def test_report_old_records_have_no_peak():
    result = run(case("stress_run.log"))
    assert "1.9900 V m.xa.xm2.msky130_fd_pr__pfet_01v8_lvt between out and vdd" in result.stdout


def test_report_short_peak_fails():
    result = run(case("stress_short_peak.log"))
    assert result.returncode != 0
    assert "optionally a time" in result.stderr


def test_listing_pairs_read_peak_voltages():
    text = stress.control(stress.read_devices(case("stress_listing.txt")))
    assert "let second = 0" in text
    assert "let first = v(out)[peak]" in text
    assert "$&pair $&when $&first $&second" in text
