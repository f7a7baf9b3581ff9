# =============================================================================
# records.py      Model records: transfer curves and a whole frame
# =============================================================================

import argparse
import concurrent.futures
import csv
import glob
import os
import re
import struct
import subprocess
import sys
import zlib

import numpy

import runlog

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL_DIR   = os.path.join(ROOT, "rtl")
RTL       = [os.path.join(ROOT, "rtl", "safrix_sequencer.sv"),
             os.path.join(ROOT, "rtl", "safrix_slice_model.sv")]
BENCHES   = os.path.join(ROOT, "benches", "model")
CORNERS   = ["tt", "ss_cold", "ff_hot"]
GENERATOR = "scripts/records.py"

# model time steps, ns: records run at RECORD_STEP, checked against REFERENCE_STEP
RECORD_STEP    = 10.0
REFERENCE_STEP = 2.0
STEP_LIMIT_PCT = 0.01

# transfer curve: FD from the reset level down by FULL_SWING
RESET_LEVEL  = 1.8
FULL_SWING   = 1.0
FD_STEP      = 0.5e-3
CHECK_EVERY  = 5
POINT_FIELDS = ["fd_reset", "fd_signal", "out"]

# frame: 50 by 128 super pixels of 2 by 2 photodiodes, read in strips of two rows
SUPER_ROWS         = 50
SUPER_COLUMNS      = 128
STRIP_ROWS         = 2
DIODES             = 4
SEED               = 20240
READ_FIELDS        = ["row", "column", "diode", "seconds", "amps", "aimed", "swing", "out"]
CALIBRATION_FIELDS = ["row", "column", "swing", "out"]
AIM_TOLERANCE      = 1e-4       # V, model FD swing against the aimed one
PNG_SCALE          = 2

# scene, photocurrents in A: a horizontal gradient, bright squares and a dark one
GRADIENT       = (0.2e-12, 4.0e-12)
BRIGHT         = 7.0e-12
BRIGHT_SQUARES = [(10, 20), (40, 110), (66, 200)]
DARK_SQUARES   = [(60, 40)]
SQUARE         = 24


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transfer curve figures
# ------------------------------------------------------------------------------

def transfer_figures(points):
    """Full scale, largest residual from the line and largest step error, in %FS."""
    if len(points) < 3:
        raise runlog.RecordError(f"{len(points)} transfer points, at least 3 needed")
    ordered = sorted(points, key=lambda point: point["fd_reset"] - point["fd_signal"])
    swings = numpy.array([point["fd_reset"] - point["fd_signal"] for point in ordered])
    outs = numpy.array([point["out"] for point in ordered])

    spacing = numpy.diff(swings)
    if numpy.any(spacing <= 0) or numpy.ptp(spacing) > 1e-2 * numpy.mean(spacing):
        raise runlog.RecordError("the transfer points are not evenly spaced in FD swing")

    gain, offset = runlog.line_fit(list(swings), list(outs))
    if gain <= 0:
        raise runlog.RecordError("the output does not rise with the FD swing")
    full_scale = gain * FULL_SWING
    residual = numpy.max(numpy.abs(outs - (offset + gain * swings))) / full_scale * 100

    steps = numpy.diff(outs)
    mean_step = numpy.mean(steps)
    dnl = numpy.max(numpy.abs(steps / mean_step - 1)) * 100
    return {"full_scale_v": full_scale, "residual_pct": residual, "dnl_pct": dnl, "points": len(points)}


def step_change(reference, coarse, full_scale):
    """Largest output change of the coarse step over the reference points, in %FS."""
    if not reference:
        raise runlog.RecordError("no reference points")
    by_level = {(round(p["fd_reset"], 6), round(p["fd_signal"], 6)): p["out"] for p in coarse}
    worst = 0.0
    for point in reference:
        key = (round(point["fd_reset"], 6), round(point["fd_signal"], 6))
        if key not in by_level:
            raise runlog.RecordError(f"FD pair {key} is missing from the coarse run")
        worst = max(worst, abs(by_level[key] - point["out"]))
    return worst / abs(full_scale) * 100


def transfer_levels():
    count = int(round(FULL_SWING / FD_STEP)) + 1
    return [(RESET_LEVEL, RESET_LEVEL - FD_STEP * index) for index in range(count)]


# ------------------------------------------------------------------------------
# Measured spread
# ------------------------------------------------------------------------------

def gain_spread(folder):
    """Relative gain sigma (the gain_spread row) and dark output sigma, V."""
    table = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(table):
        raise runlog.RecordError(f"no {table}")
    relative = None
    with open(table, encoding="utf-8", newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row.get("row") == "gain_spread":
                try:
                    relative = float(row["value"])
                except (TypeError, ValueError):
                    raise runlog.RecordError(f"{table}: gain_spread is not a number")
    if relative is None or not relative > 0:
        raise runlog.RecordError(f"{table} has no positive gain_spread value")

    # the gain bench prints its dark output in every sample's log
    dark = []
    logs = sorted(glob.glob(os.path.join(folder, "spec", "gain", "tt_sample_*", "run.log")))
    for log in logs:
        found = re.findall(r"^out_dark\s*=\s*(\S+)\s*$", open(log, encoding="utf-8",
                                                             errors="replace").read(), re.M)
        if len(found) != 1:
            raise runlog.RecordError(f"{log} has {len(found)} out_dark lines, 1 expected")
        try:
            dark.append(float(found[0]))
        except ValueError:
            raise runlog.RecordError(f"{log}: out_dark is not a number")
    if len(dark) < 2:
        raise runlog.RecordError(f"{len(dark)} gain samples with a dark output in {folder}")
    return relative, float(numpy.std(dark, ddof=1)), len(dark)


def row_errors(count, gain_sigma, offset_sigma, seed=SEED):
    generator = numpy.random.default_rng(seed)
    gains = 1.0 + gain_sigma * generator.standard_normal(count)
    offsets = offset_sigma * generator.standard_normal(count)
    return gains, offsets


# ------------------------------------------------------------------------------
# Scene and frame layout
# ------------------------------------------------------------------------------

def scene(rows=STRIP_ROWS * SUPER_ROWS, columns=2 * SUPER_COLUMNS):
    x = numpy.arange(columns) / (columns - 1)
    light = numpy.tile(GRADIENT[0] + (GRADIENT[1] - GRADIENT[0]) * x, (rows, 1))
    for top, left in BRIGHT_SQUARES:
        light[top:top + SQUARE, left:left + SQUARE] = BRIGHT
    for top, left in DARK_SQUARES:
        light[top:top + SQUARE, left:left + SQUARE] = 0.0
    return light


# Photodiodes 1 to 4 sit top left, top right, bottom left, bottom right.
def to_image(values):
    """(super rows, super columns, 4) to (2 x rows, 2 x columns)."""
    rows, columns, _ = values.shape
    image = numpy.empty((2 * rows, 2 * columns))
    for diode in range(DIODES):
        image[diode // 2::2, diode % 2::2] = values[:, :, diode]
    return image


def from_image(image):
    values = numpy.empty((image.shape[0] // 2, image.shape[1] // 2, DIODES))
    for diode in range(DIODES):
        values[:, :, diode] = image[diode // 2::2, diode % 2::2]
    return values


# ------------------------------------------------------------------------------
# Frame figures
# ------------------------------------------------------------------------------

def strip_arrays(reads, calibration, rows=STRIP_ROWS, columns=SUPER_COLUMNS):
    """Aimed swing, FD swing and output per photodiode; dark and reference per row."""
    shape = (rows, columns, DIODES)
    aimed, swing, out = numpy.full(shape, numpy.nan), numpy.full(shape, numpy.nan), \
        numpy.full(shape, numpy.nan)
    for read in reads:
        row, column, diode = int(read["row"]), int(read["column"]), int(read["diode"])
        if not (0 <= row < rows and 0 <= column < columns and 0 <= diode < DIODES):
            raise runlog.RecordError(f"read of row {row}, column {column}, diode {diode} "
                                     "is outside the strip")
        if not numpy.isnan(out[row, column, diode]):
            raise runlog.RecordError(f"row {row}, column {column}, diode {diode} read twice")
        aimed[row, column, diode] = read["aimed"]
        swing[row, column, diode] = read["swing"]
        out[row, column, diode] = read["out"]
    if numpy.isnan(out).any():
        raise runlog.RecordError(f"{int(numpy.isnan(out).sum())} photodiodes of the strip unread")

    dark, reference, levels = [], [], set()
    for row in range(rows):
        ours = [entry for entry in calibration if int(entry["row"]) == row]
        dark_outs = [entry["out"] for entry in ours if entry["swing"] == 0.0]
        bright = [entry for entry in ours if entry["swing"] != 0.0]
        if not dark_outs or not bright:
            raise runlog.RecordError(f"row {row} lacks a dark or a reference calibration read")
        levels.update(round(entry["swing"], 6) for entry in bright)
        dark.append(numpy.mean(dark_outs))
        reference.append(numpy.mean([entry["out"] for entry in bright]))
    if len(levels) != 1:
        raise runlog.RecordError(f"calibration reference swings {sorted(levels)}, one expected")
    return aimed, swing, out, numpy.array(dark), numpy.array(reference), levels.pop()


def row_lines(aimed, out):
    """Least-squares gain and offset of each row's outputs against the aimed swing."""
    gains, offsets = [], []
    for row in range(aimed.shape[0]):
        gain, offset = runlog.line_fit(list(aimed[row].ravel()), list(out[row].ravel()))
        gains.append(gain)
        offsets.append(offset)
    return numpy.array(gains), numpy.array(offsets)


def fixed_pattern(gains, offsets):
    """Sigma of row offsets and of row gains, in % of the mean full scale."""
    if len(gains) < 2:
        raise runlog.RecordError("fixed-pattern figures need at least two rows")
    full_scale = numpy.mean(gains) * FULL_SWING
    if full_scale <= 0:
        raise runlog.RecordError("the rows' output does not rise with the FD swing")
    return {"full_scale_v": full_scale,
            "offset_sigma_pct": numpy.std(offsets, ddof=1) / full_scale * 100,
            "gain_sigma_pct": numpy.std(gains, ddof=1) / numpy.mean(gains) * 100}


def calibrated_residual(aimed, out, dark, reference, reference_swing):
    """Worst error of the two-point calibrated swing against the aimed one, in %FS."""
    gains = (numpy.asarray(reference) - numpy.asarray(dark)) / reference_swing
    if numpy.any(gains <= 0):
        raise runlog.RecordError("a row's reference read is not above its dark read")
    estimate = (out - dark[:, None, None]) / gains[:, None, None]
    return float(numpy.max(numpy.abs(estimate - aimed))) / FULL_SWING * 100


# ------------------------------------------------------------------------------
# PNG, 8-bit grey
# ------------------------------------------------------------------------------

def png_chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def write_png(path, grey, scale=PNG_SCALE):
    pixels = numpy.repeat(numpy.repeat(numpy.asarray(grey, dtype=numpy.uint8), scale, 0), scale, 1)
    height, width = pixels.shape
    raw = b"".join(b"\x00" + pixels[row].tobytes() for row in range(height))
    with open(path, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n")
        handle.write(png_chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 0, 0, 0, 0)))
        handle.write(png_chunk(b"tEXt", b"Software\x00Generated by " + GENERATOR.encode()))
        handle.write(png_chunk(b"IDAT", zlib.compress(raw, 9)))
        handle.write(png_chunk(b"IEND", b""))


def grey_levels(values, black, white):
    scaled = (numpy.asarray(values) - black) / (white - black) * 255
    return numpy.clip(numpy.rint(scaled), 0, 255).astype(numpy.uint8)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def card_path(prefix, corner):
    path = f"{prefix}_{corner}/spec/model_card/{corner}/params.txt"
    if not os.path.isfile(path):
        raise RunError(f"no model card {path} (signoff sim ... model_card --corner {corner})")
    return path


def compile_bench(folder, top, step):
    binary = os.path.abspath(os.path.join(folder, f"{top}_{step:g}.vvp"))
    bench = os.path.join(BENCHES, top + ".sv")
    result = subprocess.run(["iverilog", "-g2012", "-I", RTL_DIR, f"-P{top}.STEP={step}", "-o", binary] + RTL + [bench],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed on {bench}:\n{result.stderr}")
    return binary


def simulate(binary, args, log):
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["vvp", "-n", binary] + args, stdout=handle, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(log))
    text = open(log, encoding="utf-8", errors="replace").read()
    if result.returncode != 0 or "FATAL" in text or "$finish called" not in text:
        raise RunError(f"model run failed (see {log})")
    return log


def write_points(path, levels):
    with open(path, "w", encoding="utf-8") as handle:
        for reset_level, signal_level in levels:
            handle.write(f"{reset_level:.6f} {signal_level:.6f}\n")


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


# ------------------------------------------------------------------------------
# Transfer record
# ------------------------------------------------------------------------------

def transfer_run(work, corner, card, binaries):
    folder = os.path.join(work, corner)
    os.makedirs(folder, exist_ok=True)
    levels = transfer_levels()
    write_points(os.path.join(folder, "points.txt"), levels)
    write_points(os.path.join(folder, "check.txt"), levels[::CHECK_EVERY])
    card = os.path.abspath(card)
    logs = {}
    for name, points in (("record", "points.txt"), ("check", "check.txt")):
        binary = binaries[RECORD_STEP if name == "record" else REFERENCE_STEP]
        logs[name] = simulate(binary, [f"+points={points}", f"+model_params={card}"],
                              os.path.join(folder, f"{name}.log"))
    record = runlog.read_records(logs["record"], "point", POINT_FIELDS)
    check = runlog.read_records(logs["check"], "point", POINT_FIELDS)
    if len(record) != len(levels) or len(check) != len(levels[::CHECK_EVERY]):
        raise RunError(f"{corner}: {len(record)} and {len(check)} points read of "
                       f"{len(levels)} and {len(levels[::CHECK_EVERY])}")
    figures = transfer_figures(record)
    figures["step_change_pct"] = step_change(check, record, figures["full_scale_v"])
    figures["check_points"] = len(check)
    return record, figures


def write_transfer(path, corner, card, record, figures):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"# Generated by {GENERATOR} (transfer). Real-number model at {corner}, card {card},\n")
        handle.write(f"# read through the sequencer, model step {RECORD_STEP:g} ns.\n")
        for name in ("full_scale_v", "residual_pct", "dnl_pct", "step_change_pct"):
            handle.write(f"# {name} = {figures[name]:.5f}\n")
        handle.write("# fd_reset_v  fd_signal_v  swing_v  out_v\n")
        for point in record:
            handle.write(f"{point['fd_reset']:.6f}  {point['fd_signal']:.6f}  "
                         f"{point['fd_reset'] - point['fd_signal']:.6f}  {point['out']:.7f}\n")


def transfer(arguments):
    out, work = arguments.out, arguments.work or os.path.join(arguments.out, "transfer_runs")
    os.makedirs(out, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    cards = {corner: card_path(arguments.cards, corner) for corner in CORNERS}
    start = cpu_seconds()
    binaries = {step: compile_bench(work, "sweep_tb", step) for step in (RECORD_STEP, REFERENCE_STEP)}

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {corner: pool.submit(transfer_run, work, corner, cards[corner], binaries)
                   for corner in CORNERS}
        results = {corner: future.result() for corner, future in futures.items()}
    cpu = cpu_seconds() - start

    lines = [f"# Generated by {GENERATOR} (transfer). Real-number model, FD from {RESET_LEVEL:.1f} V down",
             f"# by {FULL_SWING:.1f} V in {FD_STEP * 1e3:.1f} mV steps, model step {RECORD_STEP:g} ns,"
             f" checked at {REFERENCE_STEP:g} ns on every {CHECK_EVERY}th point.",
             f"{'corner':<9} {'full_scale_v':>12} {'residual_pct':>12} {'dnl_pct':>9} "
             f"{'step_change_pct':>15} {'points':>6}"]
    for corner in CORNERS:
        record, figures = results[corner]
        write_transfer(os.path.join(out, f"transfer_{corner}.txt"), corner, cards[corner], record, figures)
        lines.append(f"{corner:<9} {figures['full_scale_v']:>12.5f} {figures['residual_pct']:>12.4f} "
                     f"{figures['dnl_pct']:>9.4f} {figures['step_change_pct']:>15.6f} {figures['points']:>6}")
        if figures["step_change_pct"] >= STEP_LIMIT_PCT:
            raise RunError(f"{corner}: the {RECORD_STEP:g} ns step moves the output by "
                           f"{figures['step_change_pct']:.4f} %FS, at least {STEP_LIMIT_PCT} %FS")
    lines.append(f"cpu_s = {cpu:.1f}")
    with open(os.path.join(out, "transfer.txt"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines[2:]))


# ------------------------------------------------------------------------------
# Frame record
# ------------------------------------------------------------------------------

def strip_run(work, strip, binary, card, light, gains, offsets):
    folder = os.path.join(work, f"strip_{strip:02d}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "light.txt"), "w", encoding="utf-8") as handle:
        for row in range(STRIP_ROWS):
            for column in range(SUPER_COLUMNS):
                for diode in range(DIODES):
                    handle.write(f"{row} {column} {diode} {light[row, column, diode]:.6e}\n")
    with open(os.path.join(folder, "rows.txt"), "w", encoding="utf-8") as handle:
        for row in range(STRIP_ROWS):
            handle.write(f"{row} {gains[row]:.8f} {offsets[row]:.8f}\n")
    log = simulate(binary, ["+light=light.txt", "+rows=rows.txt", f"+model_params={os.path.abspath(card)}"],
                   os.path.join(folder, f"run_{os.path.basename(binary)[:-4]}.log"))
    reads = runlog.read_records(log, "read", READ_FIELDS)
    calibration = runlog.read_records(log, "calibration", CALIBRATION_FIELDS)
    return strip_arrays(reads, calibration)


def frame(arguments):
    out, work = arguments.out, arguments.work or os.path.join(arguments.out, "frame_runs")
    os.makedirs(out, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    card = card_path(arguments.cards, "tt")
    gain_sigma, offset_sigma, samples = gain_spread(arguments.gain)
    gains, offsets = row_errors(SUPER_ROWS, gain_sigma, offset_sigma)
    light = from_image(scene())
    strips = SUPER_ROWS // STRIP_ROWS

    start = cpu_seconds()
    binaries = {step: compile_bench(work, "frame_tb", step) for step in (RECORD_STEP, REFERENCE_STEP)}

    def run(strip, step):
        rows = slice(STRIP_ROWS * strip, STRIP_ROWS * (strip + 1))
        return strip_run(work, strip, binaries[step], card, light[rows], gains[rows], offsets[rows])

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        check = pool.submit(run, 0, REFERENCE_STEP)
        futures = [pool.submit(run, strip, RECORD_STEP) for strip in range(strips)]
        parts = [future.result() for future in futures]
        check = check.result()
    cpu = cpu_seconds() - start

    aimed = numpy.concatenate([part[0] for part in parts])
    swing = numpy.concatenate([part[1] for part in parts])
    outs = numpy.concatenate([part[2] for part in parts])
    dark = numpy.concatenate([part[3] for part in parts])
    reference = numpy.concatenate([part[4] for part in parts])
    reference_swings = {part[5] for part in parts}
    if len(reference_swings) != 1:
        raise RunError(f"strips calibrated at {sorted(reference_swings)} V")
    reference_swing = reference_swings.pop()

    # the model's own FD swing must be the aimed one
    aim_error = float(numpy.max(numpy.abs(swing - aimed)))
    if aim_error > AIM_TOLERANCE:
        raise RunError(f"an FD swing is {aim_error * 1e3:.3f} mV off its aimed value")

    read_gains, read_offsets = row_lines(aimed, outs)
    pattern = fixed_pattern(read_gains, read_offsets)
    residual = calibrated_residual(aimed, outs, dark, reference, reference_swing)

    # Only the first row of a strip has a row on PRE behind it while it is read.
    ratio = read_gains / gains
    even_odd = (numpy.mean(ratio[0::2]) / numpy.mean(ratio[1::2]) - 1) * 100
    step_pct = max(numpy.max(numpy.abs(check[2] - parts[0][2])),
                   numpy.max(numpy.abs(check[3] - parts[0][3])),
                   numpy.max(numpy.abs(check[4] - parts[0][4]))) / pattern["full_scale_v"] * 100
    if step_pct >= STEP_LIMIT_PCT:
        raise RunError(f"the {RECORD_STEP:g} ns step moves strip 0 by {step_pct:.4f} %FS")

    black = float(numpy.mean(dark))
    white = black + pattern["full_scale_v"]
    write_png(os.path.join(out, "frame.png"), grey_levels(to_image(outs), black, white))

    figures = [
        ("gain_sigma_set_pct", gain_sigma * 100, f"relative sigma of the row gain factors drawn "
                                                  f"(gain_spread of {samples} samples)"),
        ("offset_sigma_set_mv", offset_sigma * 1e3, "sigma of the row offsets drawn "
                                                     "(gain bench dark output)"),
        ("gain_sigma_drawn_pct", numpy.std(gains, ddof=1) / numpy.mean(gains) * 100,
         f"sigma of the 50 gain factors drawn (seed {SEED})"),
        ("offset_sigma_drawn_mv", numpy.std(offsets, ddof=1) * 1e3, "sigma of the 50 offsets drawn"),
        ("full_scale_v", pattern["full_scale_v"], "mean row gain as read, times 1.0 V"),
        ("fpn_offset_sigma_pct", pattern["offset_sigma_pct"], "sigma of the row offsets as read, %FS"),
        ("fpn_gain_sigma_pct", pattern["gain_sigma_pct"], "sigma of the row gains as read, %FS"),
        ("even_odd_gain_pct", even_odd, "gain as read over gain drawn, rows 0, 2, .. against "
                                        "rows 1, 3, .., %"),
        ("calibrated_residual_pct", residual, f"worst error after two-point calibration "
                                              f"(dark and {reference_swing:.2f} V), %FS"),
        ("aim_error_mv", aim_error * 1e3, "largest model FD swing against the aimed swing"),
        ("largest_swing_v", float(numpy.max(aimed)), "largest aimed FD swing"),
        ("step_change_pct", step_pct, f"strip 0 at {RECORD_STEP:g} ns against {REFERENCE_STEP:g} ns, %FS"),
        ("cpu_s", cpu, "model runs, compile included"),
    ]
    lines = [f"# Generated by {GENERATOR} (frame). Real-number model at tt, card {card}.",
             f"# 100 by 256 photodiodes read as {strips} strips of two super-pixel rows by the",
             f"# sequencer (ROWS 2, COLS {SUPER_COLUMNS}), model step {RECORD_STEP:g} ns. frame.png is the",
             f"# raw output, black at the mean dark read and white one full scale above it.",
             "# Photodiodes 1 to 4 of a super pixel sit top left, top right, bottom left and bottom",
             "# right. Every photodiode integrates from the initial reset to its own transfer, so",
             "# the frame also shows the read order. Scene: photocurrent from "
             f"{GRADIENT[0] * 1e12:.1f} to {GRADIENT[1] * 1e12:.1f} pA",
             f"# left to right, {len(BRIGHT_SQUARES)} squares at {BRIGHT * 1e12:.1f} pA and "
             f"{len(DARK_SQUARES)} dark, {SQUARE} photodiodes a side."]
    for name, value, about in figures:
        lines.append(f"{name:<24} = {value:>10.4f}    # {about}")
    lines.append("# row  gain_set  offset_set_mv  gain_read_v_per_v  offset_read_v  dark_v  reference_v")
    for row in range(SUPER_ROWS):
        lines.append(f"{row:5d}  {gains[row]:.5f}  {offsets[row] * 1e3:+9.3f}  {read_gains[row]:.5f}  "
                     f"{read_offsets[row]:+.5f}  {dark[row]:+.5f}  {reference[row]:+.5f}")
    with open(os.path.join(out, "frame.txt"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    for name, value, _ in figures:
        print(f"{name} = {value:.4f}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("transfer", "frame"):
        command = commands.add_parser(name)
        command.add_argument("--cards", required=True,
                             help="card folder prefix, PREFIX_CORNER from signoff sim model_card")
        command.add_argument("--out", default=os.path.join("build", "records"))
        command.add_argument("--work", help="folder of the model runs")
        command.add_argument("--jobs", type=int, default=2)
        if name == "frame":
            command.add_argument("--gain", required=True, help="folder of signoff sim gain --samples 30")
    arguments = parser.parse_args(argv[1:])
    try:
        (transfer if arguments.command == "transfer" else frame)(arguments)
    except (RunError, runlog.RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
