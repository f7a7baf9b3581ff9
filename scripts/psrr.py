# =============================================================================
# psrr.py      Supply rejection from sign-flipped pairs of runs
# =============================================================================

import math

import runlog

LEAST_PHASES = 4
PHASE_TOLERANCE_DEG = 0.5


def fitted_amplitude(pairs):
    """Amplitude of out = c + a cos(phase) + b sin(phase), by least squares."""
    phases = sorted({round(pair["phase_deg"] % 360, 6) for pair in pairs})
    if len(phases) < LEAST_PHASES:
        raise runlog.RecordError(f"{len(phases)} distinct tone phases, at least {LEAST_PHASES} needed")
    rows = [(1.0, math.cos(math.radians(p["phase_deg"])), math.sin(math.radians(p["phase_deg"])))
            for p in pairs]
    outs = [pair["out"] for pair in pairs]

    # normal equations, 3 x 3
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * y for r, y in zip(rows, outs)) for i in range(3)]
    coefficients = solve(normal, right)
    return math.hypot(coefficients[1], coefficients[2])


def solve(matrix, vector):
    size = len(vector)
    augmented = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(augmented[r][column]))
        if abs(augmented[pivot][column]) < 1e-12:
            raise runlog.RecordError("the tone phases do not determine a sine")
        augmented[column], augmented[pivot] = augmented[pivot], augmented[column]
        for row in range(size):
            if row != column:
                factor = augmented[row][column] / augmented[column][column]
                for k in range(column, size + 1):
                    augmented[row][k] -= factor * augmented[column][k]
    return [augmented[r][size] / augmented[r][r] for r in range(size)]


def split_runs(plus, minus):
    """Tone part and shared part of two runs whose tone signs are opposite.

    Pair i of one run must sit at the phase of pair i of the other."""
    if not plus or not minus:
        raise runlog.RecordError("a run of the sign-flipped pair is missing")
    if len(plus) != len(minus):
        raise runlog.RecordError(f"the runs hold {len(plus)} and {len(minus)} pairs, which do not line up")
    tone_part = []
    shared = []
    for first, second in zip(plus, minus):
        offset = (first["phase_deg"] - second["phase_deg"] + 180.0) % 360.0 - 180.0
        if abs(offset) > PHASE_TOLERANCE_DEG:
            raise runlog.RecordError(f"pairs at {first['phase_deg']:.2f} and {second['phase_deg']:.2f} "
                                     "degrees do not line up")
        tone_part.append({"phase_deg": first["phase_deg"], "out": (first["out"] - second["out"]) / 2})
        shared.append({"phase_deg": first["phase_deg"], "out": (first["out"] + second["out"]) / 2})
    return tone_part, shared


def rejection(pairs, tone):
    if tone <= 0:
        raise runlog.RecordError("the supply tone amplitude must be positive")
    amplitude = fitted_amplitude(pairs)
    if amplitude <= 0:
        raise runlog.RecordError("the fitted output amplitude is zero")
    return 20 * math.log10(tone / amplitude), amplitude


def toned_supply(tones):
    """The supply that carried the tone in both runs, and its mean amplitude.

    A run carries its tone on the 1.8 V pins or on VDDH, the other supply
    holding under a hundredth of it."""
    by_sign = {}
    for record in tones:
        sign = 1 if record["sign"] > 0 else -1
        if sign in by_sign:
            raise runlog.RecordError(f"two 'tone' records for sign {sign}")
        by_sign[sign] = record
    if set(by_sign) != {1, -1}:
        raise runlog.RecordError("a 'tone' record is needed from each sign of the tone")
    supplies = set()
    for record in by_sign.values():
        low, high = record["vdd_v"], record["vddh_v"]
        if low > 100 * high:
            supplies.add("vdd")
        elif high > 100 * low:
            supplies.add("vddh")
        else:
            raise runlog.RecordError(f"the tone sits on both supplies ({low:g} and {high:g} V)")
    if len(supplies) != 1:
        raise runlog.RecordError("the two runs put the tone on different supplies")
    supply = supplies.pop()
    key = "vdd_v" if supply == "vdd" else "vddh_v"
    return supply, (by_sign[1][key] + by_sign[-1][key]) / 2


def figures(tones, pairs):
    """Supply, rejection, tone part and shared part of a sign-flipped pair of runs."""
    supply, tone = toned_supply(tones)
    plus = [p for p in pairs if p["sign"] > 0]
    minus = [p for p in pairs if p["sign"] < 0]
    tone_part, shared = split_runs(plus, minus)
    db, amplitude = rejection(tone_part, tone)
    return supply, db, amplitude, fitted_amplitude(shared)


def report(path):
    tones = runlog.read_records(path, "tone", ["sign", "vdd_v", "vddh_v"])
    pairs = runlog.read_records(path, "pair", ["sign", "phase_deg", "out"])
    supply, db, amplitude, shared = figures(tones, pairs)
    suffix = "" if supply == "vdd" else "_vddh"
    print(f"out_tone{suffix}_uv = {amplitude * 1e6:.3f}")
    print(f"out_shared{suffix}_uv = {shared * 1e6:.3f}")
    print(f"rejection{suffix}_db = {db:.3f}")


if __name__ == "__main__":
    runlog.main(report)
