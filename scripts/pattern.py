# =============================================================================
# pattern.py      Readout pattern error of the slice
# =============================================================================

import runlog

ROWS, COLUMNS, DIODES = 2, 2, 4
FULL_SWING = 1.0
FIELDS = ["row", "column", "diode", "fd_reset", "fd_signal", "out"]


def pattern_error(reads):
    expected = {(r, c, k) for r in range(ROWS) for c in range(COLUMNS) for k in range(1, DIODES + 1)}
    seen = {}
    for read in reads:
        key = (int(read["row"]), int(read["column"]), int(read["diode"]))
        if key not in expected:
            raise runlog.RecordError(f"read of an unknown pixel {key}")
        if key in seen:
            raise runlog.RecordError(f"pixel {key} was read twice")
        seen[key] = read
    missing = sorted(expected - set(seen))
    if missing:
        raise runlog.RecordError(f"{len(missing)} reads missing, first {missing[0]}")

    worst, gains = 0.0, []
    for row in range(ROWS):
        mine = [read for key, read in seen.items() if key[0] == row]
        swings = [read["fd_reset"] - read["fd_signal"] for read in mine]
        outs = [read["out"] for read in mine]
        gain, offset = runlog.line_fit(swings, outs)
        if gain == 0:
            raise runlog.RecordError(f"row {row} has no gain")
        gains.append(gain)
        span = abs(gain) * FULL_SWING
        for swing, out in zip(swings, outs):
            worst = max(worst, abs(out - (gain * swing + offset)) / span * 100)
    return worst, gains


def report(path):
    reads = runlog.read_records(path, "read", FIELDS)
    worst, gains = pattern_error(reads)
    for row, gain in enumerate(gains):
        print(f"row{row}_gain = {gain:.5f}")
    print(f"pattern_error_pct = {worst:.4f}")


if __name__ == "__main__":
    runlog.main(report)
