# =============================================================================
# crosstalk.py      Column-bus crosstalk in % of full scale
# =============================================================================

import runlog

PAIR_FIELDS = ["written_reset", "written_signal", "fd0_reset", "fd0_signal",
               "fd1_reset", "fd1_signal", "col_signal", "out"]
SCALE_FIELDS = ["fd0_reset", "fd0_signal", "out"]
FULL_SWING = 1.0
LEAST_AGGRESSOR_SWING = 0.5


def mean(values):
    return sum(values) / len(values)


def full_scale(scale):
    """DDS output span for a 1.0 V FD swing of the read pixel, from its own points."""
    if len(scale) < 2:
        raise runlog.RecordError(f"{len(scale)} 'scale' records, at least 2 needed")
    swings = [row["fd0_reset"] - row["fd0_signal"] for row in scale]
    gain, _ = runlog.line_fit(swings, [row["out"] for row in scale])
    if gain <= 0:
        raise runlog.RecordError(f"the output falls as FD swings (gain {gain:.4f}); "
                                 "the read or the records are inverted")
    return gain * FULL_SWING


def crosstalk(quiet, aggressor, scale):
    """Output change as row 1 swings, at row 0's written FD, for a 1.0 V swing of
    row 1, in % of full scale."""
    for tag, rows in (("quiet", quiet), ("aggressor", aggressor)):
        if not rows:
            raise runlog.RecordError(f"no '{tag}' record")
    span = full_scale(scale)
    gain = span / FULL_SWING

    def swing(row, high, low):
        return row[high] - row[low]

    # row 1's swing between the reset and signal reads, less any in the quiet pairs
    aggressor_swing = (mean([swing(row, "fd1_reset", "fd1_signal") for row in aggressor])
                       - mean([swing(row, "fd1_reset", "fd1_signal") for row in quiet]))
    if aggressor_swing < LEAST_AGGRESSOR_SWING:
        raise runlog.RecordError(f"row 1 swings {aggressor_swing:.3f} V, at least "
                                 f"{LEAST_AGGRESSOR_SWING} V needed")

    # each output brought to the mean written swing of row 0, so that the
    # write's own scatter does not count as crosstalk
    written = mean([swing(row, "written_reset", "written_signal") for row in quiet + aggressor])

    def held(row):
        return row["out"] - gain * (swing(row, "written_reset", "written_signal") - written)

    quiet_outs = [held(row) for row in quiet]
    change = mean([held(row) for row in aggressor]) - mean(quiet_outs)

    # how far row 0's FD moves from its written level through the access
    def coupled(row):
        return swing(row, "fd0_reset", "fd0_signal") - swing(row, "written_reset", "written_signal")

    percent = change / span * FULL_SWING / aggressor_swing * 100
    return {
        "full_scale_v": span,
        "out_quiet_v": mean([row["out"] for row in quiet]),
        "out_aggressor_v": mean([row["out"] for row in aggressor]),
        "aggressor_swing_v": aggressor_swing,
        "col_shift_mv": (mean([row["col_signal"] for row in aggressor])
                         - mean([row["col_signal"] for row in quiet])) * 1e3,
        "fd0_shift_mv": (mean([coupled(row) for row in aggressor])
                         - mean([coupled(row) for row in quiet])) * 1e3,
        "quiet_spread_mv": (max(quiet_outs) - min(quiet_outs)) * 1e3,
        "crosstalk_pct": percent,
        "crosstalk_magnitude_pct": abs(percent),
    }


def report(path):
    result = crosstalk(runlog.read_records(path, "quiet", PAIR_FIELDS),
                       runlog.read_records(path, "aggressor", PAIR_FIELDS),
                       runlog.read_records(path, "scale", SCALE_FIELDS))
    print(f"full_scale_v = {result['full_scale_v']:.5f}")
    print(f"out_quiet_v = {result['out_quiet_v']:.6f}")
    print(f"out_aggressor_v = {result['out_aggressor_v']:.6f}")
    print(f"aggressor_swing_v = {result['aggressor_swing_v']:.4f}")
    print(f"col_shift_mv = {result['col_shift_mv']:.4f}")
    print(f"fd0_shift_mv = {result['fd0_shift_mv']:.4f}")
    print(f"quiet_spread_mv = {result['quiet_spread_mv']:.4f}")
    print(f"crosstalk_pct = {result['crosstalk_pct']:.4f}")

    # the row's figure, which holds either sign to one limit
    print(f"crosstalk_magnitude_pct = {result['crosstalk_magnitude_pct']:.4f}")


if __name__ == "__main__":
    runlog.main(report)
