# =============================================================================
# psrr.py      Supply rejection from read pairs over tone phases
# =============================================================================

import math

import runlog

LEAST_PHASES = 4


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


def rejection(pairs, tone):
    if tone <= 0:
        raise runlog.RecordError("the supply tone amplitude must be positive")
    amplitude = fitted_amplitude(pairs)
    if amplitude <= 0:
        raise runlog.RecordError("the fitted output amplitude is zero")
    return 20 * math.log10(tone / amplitude), amplitude


def report(path):
    tones = runlog.read_records(path, "tone", ["amplitude_v"])
    if len(tones) != 1:
        raise runlog.RecordError(f"expected one 'tone' record, found {len(tones)}")
    pairs = runlog.read_records(path, "pair", ["phase_deg", "out"])
    db, amplitude = rejection(pairs, tones[0]["amplitude_v"])
    print(f"out_tone_uv = {amplitude * 1e6:.3f}")
    print(f"rejection_db = {db:.3f}")


if __name__ == "__main__":
    runlog.main(report)
