# =============================================================================
# residual.py      Linearity residual over the FD sweep
# =============================================================================

import runlog

FIELDS = ["fd_reset", "fd_signal", "out"]
LEAST_POINTS = 5


def residual(points):
    if len(points) < LEAST_POINTS:
        raise runlog.RecordError(f"{len(points)} sweep points, at least {LEAST_POINTS} needed")
    swings = [point["fd_reset"] - point["fd_signal"] for point in points]
    outs = [point["out"] for point in points]
    gain, offset = runlog.line_fit(swings, outs)
    span = max(outs) - min(outs)
    if span <= 0:
        raise runlog.RecordError("the output does not move over the sweep")
    worst = max(abs(out - (gain * swing + offset)) for swing, out in zip(swings, outs))
    return worst / span * 100, gain, max(swings) - min(swings)


def report(path):
    pct, gain, swing = residual(runlog.read_records(path, "point", FIELDS))
    print(f"fd_swing_v = {swing:.4f}")
    print(f"sweep_gain = {gain:.5f}")
    print(f"residual_pct = {pct:.4f}")


if __name__ == "__main__":
    runlog.main(report)
