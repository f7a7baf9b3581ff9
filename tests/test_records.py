# =============================================================================
# test_records.py      Known answers for the model record figures
# =============================================================================

import os
import struct
import subprocess
import sys
import zlib

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import records   # noqa: E402
import runlog    # noqa: E402


def case(name):
    return os.path.join(ROOT, "tests", "cases", name)


def transfer_points(name="records_transfer_known.log"):
    return runlog.read_records(case(name), "point", records.POINT_FIELDS)


def strip(name="records_strip_known.log", columns=2):
    reads = runlog.read_records(case(name), "read", records.READ_FIELDS)
    calibration = runlog.read_records(case(name), "calibration", records.CALIBRATION_FIELDS)
    return records.strip_arrays(reads, calibration, rows=2, columns=columns)


# transfer curve

def test_transfer_known_answer():
    figures = records.transfer_figures(transfer_points())
    assert figures["full_scale_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["residual_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["dnl_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["points"] == 11


def test_transfer_factor_of_two():
    points = transfer_points()
    for point in points:
        point["out"] *= 2
    figures = records.transfer_figures(points)
    assert figures["full_scale_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["residual_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["dnl_pct"] == pytest.approx(5.0, abs=1e-3)


def test_transfer_in_both_orders():
    forward = records.transfer_figures(transfer_points())
    backward = records.transfer_figures(transfer_points()[::-1])
    for name in ("full_scale_v", "residual_pct", "dnl_pct"):
        assert backward[name] == pytest.approx(forward[name], abs=1e-12)


def test_transfer_swapped_sign_fails():
    points = transfer_points()
    for point in points:
        point["fd_reset"], point["fd_signal"] = point["fd_signal"], point["fd_reset"]
    with pytest.raises(runlog.RecordError):
        records.transfer_figures(points)


def test_transfer_uneven_points_fail():
    points = transfer_points()
    del points[5]
    with pytest.raises(runlog.RecordError):
        records.transfer_figures(points)


@pytest.mark.parametrize("name", ["records_transfer_garbled.log", "records_transfer_short.log",
                                  "records_transfer_absent.log"])
def test_transfer_bad_log_fails(name):
    with pytest.raises(runlog.RecordError):
        records.transfer_figures(transfer_points(name))


def test_step_change_known_answer_in_both_orders():
    reference = transfer_points()
    coarse = transfer_points()
    coarse[2]["out"] += 0.0009
    coarse[8]["out"] -= 0.0045
    assert records.step_change(reference, coarse, 0.9) == pytest.approx(0.5, abs=1e-6)
    assert records.step_change(reference[::-1], coarse[::-1], 0.9) == pytest.approx(0.5, abs=1e-6)


def test_step_change_missing_point_fails():
    coarse = transfer_points()
    del coarse[3]
    with pytest.raises(runlog.RecordError):
        records.step_change(transfer_points(), coarse, 0.9)


def test_transfer_levels():
    levels = records.transfer_levels()
    assert len(levels) == 2001
    assert levels[0] == (1.8, 1.8)
    assert levels[-1][1] == pytest.approx(0.8, abs=1e-12)


# measured spread

def test_gain_spread_known_answer():
    relative, dark_sigma, samples = records.gain_spread(case("records_gain_known"))
    assert relative == pytest.approx(0.0056, abs=1e-12)
    assert dark_sigma == pytest.approx(0.01, abs=1e-9)
    assert samples == 3


@pytest.mark.parametrize("name", ["records_gain_no_dark", "records_gain_no_row", "records_gain_absent"])
def test_gain_spread_bad_run_fails(name):
    with pytest.raises(runlog.RecordError):
        records.gain_spread(case(name))


def test_row_errors_fixed_seed_and_scale():
    gains, offsets = records.row_errors(50, 0.005, 0.006)
    again, _ = records.row_errors(50, 0.005, 0.006)
    wider, wider_offsets = records.row_errors(50, 0.010, 0.012)
    assert numpy.array_equal(gains, again)
    assert numpy.allclose(wider - 1.0, 2 * (gains - 1.0))
    assert numpy.allclose(wider_offsets, 2 * offsets)
    assert 0.003 < numpy.std(gains - 1.0, ddof=1) < 0.007


# frame

def test_strip_known_answer():
    aimed, swing, out, dark, reference, reference_swing = strip()
    assert aimed[0, 1, 2] == pytest.approx(0.7)
    assert out[0, 1, 2] == pytest.approx(-0.5 + 0.7 + 0.005)
    assert out[1, 0, 3] == pytest.approx(-0.49 + 0.98 * 0.4)
    assert numpy.allclose(dark, [-0.5, -0.49])
    assert numpy.allclose(reference, [0.3, -0.49 + 0.98 * 0.8])
    assert reference_swing == pytest.approx(0.8)
    assert numpy.array_equal(swing, aimed)


def test_strip_missing_read_fails():
    with pytest.raises(runlog.RecordError):
        strip("records_strip_missing.log")


def test_strip_read_outside_fails():
    with pytest.raises(runlog.RecordError):
        strip(columns=1)


def test_row_lines_known_answer():
    aimed, _, out, _, _, _ = strip()
    gains, offsets = records.row_lines(aimed, out)
    assert gains[1] == pytest.approx(0.98, abs=1e-6)
    assert offsets[1] == pytest.approx(-0.49, abs=1e-6)
    assert gains[0] == pytest.approx(1.0, abs=0.01)


def test_calibrated_residual_known_answer():
    aimed, _, out, dark, reference, reference_swing = strip()
    assert records.calibrated_residual(aimed, out, dark, reference, reference_swing) == \
        pytest.approx(0.5, abs=1e-4)
    doubled = records.calibrated_residual(aimed, 2 * out, 2 * dark, 2 * reference, reference_swing)
    assert doubled == pytest.approx(0.5, abs=1e-4)


def test_calibrated_residual_wrong_swing():
    aimed, _, out, dark, reference, _ = strip()
    assert records.calibrated_residual(aimed, out, dark, reference, 1.6) == pytest.approx(80.0, abs=0.1)


def test_calibrated_residual_swapped_reference_fails():
    aimed, _, out, dark, reference, reference_swing = strip()
    with pytest.raises(runlog.RecordError):
        records.calibrated_residual(aimed, out, reference, dark, reference_swing)


def test_fixed_pattern_known_answer():
    pattern = records.fixed_pattern(numpy.array([1.0, 1.02]), numpy.array([0.0, 0.01]))
    assert pattern["full_scale_v"] == pytest.approx(1.01)
    assert pattern["offset_sigma_pct"] == pytest.approx(0.01 / 2 ** 0.5 / 1.01 * 100, rel=1e-9)
    assert pattern["gain_sigma_pct"] == pytest.approx(0.02 / 2 ** 0.5 / 1.01 * 100, rel=1e-9)
    swapped = records.fixed_pattern(numpy.array([1.02, 1.0]), numpy.array([0.02, 0.0]))
    assert swapped["offset_sigma_pct"] == pytest.approx(2 * pattern["offset_sigma_pct"], rel=1e-9)


def test_fixed_pattern_falling_rows_fail():
    with pytest.raises(runlog.RecordError):
        records.fixed_pattern(numpy.array([-1.0, -1.02]), numpy.array([0.0, 0.01]))


def test_image_placement():
    values = numpy.zeros((1, 2, 4))
    values[0, 1, 1] = 1.0
    values[0, 0, 2] = 2.0
    image = records.to_image(values)
    assert image.shape == (2, 4)
    assert image[0, 3] == 1.0
    assert image[1, 0] == 2.0
    assert numpy.array_equal(records.from_image(image), values)


def test_scene_size_and_range():
    light = records.scene()
    assert light.shape == (100, 256)
    assert light.min() == 0.0
    assert light.max() == records.BRIGHT


# PNG

def png_chunks(data):
    chunks, position = {}, 8
    while position < len(data):
        size, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + size]
        crc = struct.unpack(">I", data[position + 8 + size:position + 12 + size])[0]
        assert crc == zlib.crc32(kind + body)
        chunks[kind] = body
        position += 12 + size
    return chunks


def test_png_known_pixels(tmp_path):
    path = tmp_path / "grey.png"
    records.write_png(str(path), numpy.array([[0, 128, 255], [10, 20, 30]]), scale=2)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks = png_chunks(data)
    assert struct.unpack(">IIBB", chunks[b"IHDR"][:10]) == (6, 4, 8, 0)
    assert chunks[b"tEXt"].startswith(b"Software\x00Generated by scripts/records.py")
    assert chunks[b"IEND"] == b""
    raw = zlib.decompress(chunks[b"IDAT"])
    rows = [raw[row * 7:(row + 1) * 7] for row in range(4)]
    assert len(raw) == 28
    assert rows[0] == bytes([0, 0, 0, 128, 128, 255, 255])
    assert rows[1] == rows[0]
    assert rows[3] == bytes([0, 10, 10, 20, 20, 30, 30])


def test_grey_levels_clip():
    grey = records.grey_levels([-0.6, -0.5, 0.0, 0.5, 0.7], -0.5, 0.5)
    assert list(grey) == [0, 0, 128, 255, 255]


# command line

def test_frame_without_gain_run_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "records.py"), "frame",
                             "--cards", str(tmp_path / "card"), "--gain", str(tmp_path / "gain"),
                             "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "records:" in result.stderr


def test_transfer_without_cards_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "records.py"), "transfer",
                             "--cards", str(tmp_path / "card"), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no model card" in result.stderr
