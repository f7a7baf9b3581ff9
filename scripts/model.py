# =============================================================================
# model.py      Model fit from block runs, and its agreement
# =============================================================================

import os
import subprocess
import sys

import numpy

import runlog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "benches", "model")
RTL = [os.path.join(ROOT, "rtl", "safrix_sequencer.sv"),
       os.path.join(ROOT, "rtl", "safrix_slice_model.sv"),
       os.path.join(BLOCKS, "sweep_tb.sv")]

# triode points only: FD at least this far above the drain level
TRIODE_MARGIN = 0.25
STAIR_FD = [0.6 + 0.1 * step for step in range(13)]
READ_FD = [1.7, 1.6, 1.4, 1.2, 0.9, 0.7]
STAIR_START, STAIR_STEP = 2.0e-6, 0.6e-6
LEAD, PERIOD, HALF = 10.5e-6, 2.5e-6, 1.25e-6
IDLE_CURRENT = 0.02e-6
EDGE = 2e-9
POWER_CURRENT = 5e-6
GAIN_RISE_CURRENT = 10e-6
SWEEP_FIELDS = ["fd_reset", "fd_signal", "out"]


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Triode law
# ------------------------------------------------------------------------------

def triode(params, gate, drain):
    beta, threshold, theta = params
    over = gate - threshold
    return beta * (over - drain / 2) * drain / (1 + theta * over)


def fit_triode(gate, drain, current):
    """Least squares of beta (V - VT - VDS/2) VDS / (1 + theta (V - VT))."""
    gate, drain, current = (numpy.asarray(x, dtype=float) for x in (gate, drain, current))
    if len(gate) < 5:
        raise FitError(f"{len(gate)} triode points, at least 5 needed")

    # start: a straight line through the points at one drain level, theta zero
    slope, intercept = line(gate * drain, current)
    beta = slope
    if beta <= 0:
        raise FitError("the triode current does not rise with the gate")
    params = numpy.array([beta, -intercept / beta / numpy.mean(drain) - numpy.mean(drain) / 2, 0.0])

    # Gauss-Newton on the current
    for _ in range(50):
        error = current - triode(params, gate, drain)
        jacobian = numpy.empty((len(gate), 3))
        for index in range(3):
            shift = numpy.zeros(3)
            shift[index] = 1e-6 * max(abs(params[index]), 1e-3)
            jacobian[:, index] = (triode(params + shift, gate, drain)
                                  - triode(params - shift, gate, drain)) / (2 * shift[index])
        step = numpy.linalg.lstsq(jacobian, error, rcond=None)[0]
        params = params + step
        if numpy.all(numpy.abs(step) <= 1e-9 * numpy.maximum(numpy.abs(params), 1e-3)):
            break
    worst = numpy.max(numpy.abs(current - triode(params, gate, drain))) / numpy.max(current)
    return params, worst


def line(x, y):
    gain, offset = runlog.line_fit(list(x), list(y))
    return gain, offset


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def agreement(transistor, model):
    """Largest output difference in % of the transistor output's span."""
    if len(transistor) < 5:
        raise FitError(f"{len(transistor)} transistor points, at least 5 needed")
    if len(model) != len(transistor):
        raise FitError(f"{len(model)} model points against {len(transistor)} transistor points")
    for index, (ours, theirs) in enumerate(zip(model, transistor)):
        if abs(ours["fd_reset"] - theirs["fd_reset"]) > 1e-5 or \
                abs(ours["fd_signal"] - theirs["fd_signal"]) > 1e-5:
            raise FitError(f"point {index} has other FD levels in the model")
    outs = [point["out"] for point in transistor]
    span = max(outs) - min(outs)
    if span <= 0:
        raise FitError("the transistor output does not move over the sweep")
    return max(abs(ours["out"] - theirs["out"]) for ours, theirs in zip(model, transistor)) / span * 100


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, name, body):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(f"* {name}\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(body)
    log = os.path.join(folder, name + ".log")
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = open(log, encoding="utf-8", errors="replace").read()
    if result.returncode != 0 or "\nError" in text or "error:" in text.lower():
        raise FitError(f"ngspice failed on {name} (see {log})")
    return log


def block(name):
    text = open(os.path.join(BLOCKS, name + ".sp"), encoding="utf-8").read()
    return text.split("\n", 1)[1].replace("$ROOT", ROOT)


def columns(path, count):
    if not os.path.exists(path):
        raise FitError(f"no data file {path}")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != count:
        raise FitError(f"{path} has {data.shape[1]} columns, {count} expected")
    return data


def fit_m5(folder):
    ngspice(folder, "m5", block("m5"))
    data = columns(os.path.join(folder, "m5.txt"), 12)
    gate, drain, current = [], [], []
    for first in (0, 6):
        fd = data[:, first + 1]
        sink = -data[:, first + 3]
        level = data[:, first + 5]
        keep = (fd >= level + TRIODE_MARGIN) & (fd <= 1.8)
        gate += list(fd[keep])
        drain += list(level[keep])
        current += list(sink[keep])
    params, worst = fit_triode(gate, drain, current)
    return {"beta5": params[0], "vt5": params[1], "theta5": params[2]}, worst


def fit_conveyor(folder):
    ngspice(folder, "conveyor", block("conveyor"))
    data = columns(os.path.join(folder, "conveyor.txt"), 8)
    row, z, xs, supply = data[:, 0], data[:, 1], data[:, 3], data[:, 7]
    curve, gain, offset = numpy.polyfit(row, z, 2)
    power = -supply_volts("SIGNOFF_VDDH") * float(numpy.interp(POWER_CURRENT, row, supply))
    return {"conv_gain": float(gain), "conv_iz0": float(offset), "conv_curve": float(curve),
            "vxs": float(numpy.mean(xs))}, power


def fit_buses(folder):
    log = ngspice(folder, "buses", block("buses"))
    record = runlog.read_records(log, "buses", ["r_col", "r_row"])
    return {"r_col": record[0]["r_col"], "r_row": record[0]["r_row"]}


def current_at(params, fd, drain):
    return float(triode((params["beta5"], params["vt5"], params["theta5"]), fd, drain))


def dds_stimulus(folder, m5, vxs, stop):
    """Iin: a staircase of Z currents, then read pairs of reset and signal."""
    level = lambda fd: current_at(m5, fd, vxs)
    times, values = [0.0], [level(STAIR_FD[0])]
    for step, fd in enumerate(STAIR_FD):
        start = STAIR_START + step * STAIR_STEP
        times += [start, start + EDGE]
        values += [values[-1], level(fd)]
    end = STAIR_START + len(STAIR_FD) * STAIR_STEP
    times += [end, end + EDGE]
    values += [values[-1], IDLE_CURRENT]
    reset = level(READ_FD[0])
    for pair, fd in enumerate(READ_FD):
        base = LEAD + pair * PERIOD
        for offset, amps in ((0.0, reset), (HALF, level(fd))):
            on, off = base + offset + 400e-9, base + offset + 1150e-9
            times += [on, on + EDGE, off, off + EDGE]
            values += [IDLE_CURRENT, amps, amps, IDLE_CURRENT]
    if end >= LEAD:
        raise FitError("the staircase runs into the read pairs")
    pwl = " ".join(f"{t * 1e9:.3f}n {v * 1e6:.6f}u" for t, v in zip(times, values))
    with open(os.path.join(folder, "current.inc"), "w", encoding="utf-8") as handle:
        handle.write(f".param vxs={vxs:.6f} lead={LEAD} P={PERIOD} H={HALF} stop={stop}\n")
        handle.write(f"Iin zsup in pwl({pwl})\n")


def supply_volts(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise FitError(f"{name} is not set to a voltage")


def mean_over(time, wave):
    """Time average of a waveform on unequal steps."""
    if len(time) < 2 or time[-1] <= time[0]:
        raise FitError("no time span to average over")
    return float(numpy.sum((wave[1:] + wave[:-1]) / 2 * numpy.diff(time)) / (time[-1] - time[0]))


def at(time, wave, when):
    return float(numpy.interp(when, time, wave))


def fit_dds(folder, m5, vxs):
    stop = LEAD + len(READ_FD) * PERIOD
    dds_stimulus(folder, m5, vxs, stop)
    ngspice(folder, "dds", block("dds"))
    data = columns(os.path.join(folder, "dds.txt"), 6)
    time, gate, out, drain = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if time[-1] < stop * 0.999:
        raise FitError(f"the DDS run stopped at {time[-1]:.3g} s")

    # replica law from the staircase ends
    stair_gate, stair_drain, stair_current = [], [], []
    for step, fd in enumerate(STAIR_FD):
        end = STAIR_START + (step + 1) * STAIR_STEP - 5e-9
        stair_gate.append(at(time, gate, end))
        stair_drain.append(at(time, drain, end))
        stair_current.append(current_at(m5, fd, vxs))
    params, worst = fit_triode(stair_gate, stair_drain, stair_current)

    # settling of G at the step between two stairs
    middle = len(STAIR_FD) // 2
    start = STAIR_START + middle * STAIR_STEP
    before, after = at(time, gate, start - 2e-9), at(time, gate, start + STAIR_STEP - 5e-9)
    window = (time >= start) & (time <= start + STAIR_STEP)
    moved = (gate[window] - before) / (after - before)
    crossed = numpy.nonzero(moved >= 1 - numpy.exp(-1))[0]
    if len(crossed) == 0:
        raise FitError("G does not settle inside a stair")
    tau_g = (time[window][crossed[0]] - start) * 1e9

    # DDS gain and offset from the read pairs, the first pair settling only
    held_r, held_s, outs = [], [], []
    for pair in range(1, len(READ_FD)):
        base = LEAD + pair * PERIOD
        held_r.append(at(time, gate, base + 1100e-9))
        held_s.append(at(time, gate, base + HALF + 1100e-9))
        outs.append(at(time, out, base + HALF + 1200e-9))
    differences = [r - s for r, s in zip(held_r, held_s)]
    gain, offset = line(differences, outs)

    # supply power over the read pairs after the first
    reads = time >= LEAD + PERIOD
    power = {"vdd": -supply_volts("SIGNOFF_VDD") * mean_over(time[reads], data[reads, 4]),
             "vddh": -supply_volts("SIGNOFF_VDDH") * mean_over(time[reads], data[reads, 5])}
    return {"betar": params[0], "vtr": params[1], "thetar": params[2],
            "vos_rep": float(numpy.mean(stair_drain)) - vxs,
            "g_idle": at(time, gate, LEAD + 350e-9),
            "tau_g": tau_g, "dds_gain": gain, "dds_offset": offset}, worst, power


# The comparison reads every second level of the linearity sweep, 0.2 V
# apart, which keeps the slice run to 21 us.
SWEEP_CUT = [("points=11 step=0.1", "points=6 step=0.2"),
             ("let last = 13", "let last = 8"),
             ("tran 2n 33.5u ", "tran 2n 21u ")]


def shortened_sweep(body):
    for old, new in SWEEP_CUT:
        if body.count(old) != 1:
            raise FitError(f"the linearity deck must hold '{old}' once to be shortened")
        body = body.replace(old, new)
    return body


def transistor_sweep(folder):
    deck = open(os.path.join(ROOT, "benches", "linearity.sp"), encoding="utf-8").read()
    body = deck.split("\n", 1)[1].replace("$ROOT", ROOT)
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    body = shortened_sweep(body)
    log = ngspice(folder, "slice", body)
    return runlog.read_records(log, "point", SWEEP_FIELDS)


def model_sweep(folder, params, points):
    with open(os.path.join(folder, "params.txt"), "w", encoding="utf-8") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")
    with open(os.path.join(folder, "points.txt"), "w", encoding="utf-8") as handle:
        for point in points:
            handle.write(f"{point['fd_reset']:.6f} {point['fd_signal']:.6f}\n")
    binary = os.path.join(folder, "sweep.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o", binary] + RTL, check=True, cwd=folder)
    log = os.path.join(folder, "model.log")
    with open(log, "w", encoding="utf-8") as handle:
        subprocess.run(["vvp", "-n", binary, "+points=points.txt", "+model_params=params.txt"],
                       cwd=folder, stdout=handle, stderr=subprocess.STDOUT, check=True)
    return runlog.read_records(log, "point", SWEEP_FIELDS)


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def card_points():
    """FD pairs for the card: the sweep's levels, from 1.8 V down by 1.0 V."""
    return [{"fd_reset": 1.8, "fd_signal": 1.8 - 0.05 * step} for step in range(21)]


def full_scale(points):
    swings = [point["fd_reset"] - point["fd_signal"] for point in points]
    gain, _ = line(swings, [point["out"] for point in points])
    return gain * 1.0


def fit_all(folder):
    params = {}
    m5, m5_worst = fit_m5(folder)
    params.update(m5)
    conveyor, conveyor_power = fit_conveyor(folder)
    params.update(conveyor)
    params.update(fit_buses(folder))
    dds, replica_worst, dds_power = fit_dds(folder, m5, params["vxs"])
    params.update(dds)
    power = {"conveyor": conveyor_power, "dds_vdd": dds_power["vdd"], "dds_vddh": dds_power["vddh"]}
    return params, m5_worst, replica_worst, power


def print_card(params, m5_worst, replica_worst, power):
    print(f"m5_beta_ua_per_v2 = {params['beta5'] * 1e6:.4f}")
    print(f"m5_vt_v = {params['vt5']:.4f}")
    print(f"m5_theta_per_v = {params['theta5']:.4f}")
    print(f"m5_fit_error_pct = {m5_worst * 100:.4f}")
    print(f"replica_beta_ua_per_v2 = {params['betar'] * 1e6:.4f}")
    print(f"replica_vt_v = {params['vtr']:.4f}")
    print(f"replica_theta_per_v = {params['thetar']:.4f}")
    print(f"replica_fit_error_pct = {replica_worst * 100:.4f}")
    print(f"replica_offset_mv = {params['vos_rep'] * 1e3:.3f}")
    print(f"conveyor_gain = {params['conv_gain']:.5f}")
    print(f"conveyor_standing_na = {params['conv_iz0'] * 1e9:.3f}")
    print(f"conveyor_gain_rise_pct = {2 * params['conv_curve'] * GAIN_RISE_CURRENT / params['conv_gain'] * 100:.3f}")
    print(f"xs_v = {params['vxs']:.5f}")
    print(f"column_ohm = {params['r_col']:.2f}")
    print(f"row_ohm = {params['r_row']:.2f}")
    print(f"dds_gain = {params['dds_gain']:.5f}")
    print(f"dds_offset_v = {params['dds_offset']:.5f}")
    print(f"tau_g_ns = {params['tau_g']:.2f}")
    print(f"conveyor_power_uw = {power['conveyor'] * 1e6:.2f}")
    print(f"dds_power_vdd_uw = {power['dds_vdd'] * 1e6:.2f}")
    print(f"dds_power_vddh_uw = {power['dds_vddh'] * 1e6:.2f}")


def main(argv):
    """'card' fits and runs the model alone; no argument adds the transistor sweep."""
    card = argv[1:] == ["card"]
    if argv[1:] and not card:
        print(f"model: unknown argument {' '.join(argv[1:])}", file=sys.stderr)
        return 1
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 1
    folder = os.environ["SIGNOFF_DIR"]
    try:
        params, m5_worst, replica_worst, power = fit_all(folder)
        if card:
            points = card_points()
            model = model_sweep(folder, params, points)
            if len(model) != len(points):
                raise FitError(f"{len(model)} model points against {len(points)} asked")
        else:
            transistor = transistor_sweep(folder)
            model = model_sweep(folder, params, transistor)
            pct = agreement(transistor, model)
        span = full_scale(model)
    except (FitError, runlog.RecordError, subprocess.CalledProcessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_card(params, m5_worst, replica_worst, power)
    print(f"full_scale_v = {span:.5f}")
    if not card:
        print(f"agreement_pct = {pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
