# =============================================================================
# records_cases.py      Writes the model record cases of the tests
# =============================================================================

import os

HERE = os.path.dirname(os.path.abspath(__file__))
NOTE = "written by records_cases.py"

# FD swing 0 to 1.0 V in 0.1 V steps at 0.9 V/V. The bumps +d, -d, -d, +d at
# 0.1, 0.3, 0.7 and 0.9 V are orthogonal to the line fit, so the residual is
# d / 0.9 and the worst step is 0.09 V +- d.
TRANSFER_BUMP = 0.0045
STRIP_BUMP = 0.005
REFERENCE_SWING = 0.8
PIXEL_FARAD = 18.75e-15


def write(name, lines):
    path = os.path.join(HERE, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def transfer_lines(bump):
    bumps = {1: bump, 3: -bump, 7: -bump, 9: bump}
    lines = [f"* transfer curve, residual 0.5 %FS, DNL 5 % ({NOTE})", "step: 10.000"]
    for index in range(11):
        swing = 0.1 * index
        out = -0.5 + 0.9 * swing + bumps.get(index, 0.0)
        lines.append(f"point: 1.800000 {1.8 - swing:.6f} {out:.7f}")
    return lines


# row 0 at 1.0 V/V and -0.5 V with one read 5 mV high; row 1 at 0.98 V/V and -0.49 V
def strip_lines(skip=None):
    lines = [f"* strip of two rows by two columns ({NOTE})", "step: 10.000", "share: 0.800000"]
    rows = [(1.0, -0.5), (0.98, -0.49)]
    for column in range(2):
        for diode in range(4):
            for row, (gain, offset) in enumerate(rows):
                if (row, column, diode) == skip:
                    continue
                aimed = 0.1 * (4 * column + diode + 1)
                seconds = 1e-4 * (4 * column + diode + 1)
                amps = aimed * PIXEL_FARAD / seconds
                out = offset + gain * aimed + (STRIP_BUMP if (row, column, diode) == (0, 1, 2) else 0.0)
                lines.append(f"read: {row} {column} {diode} {seconds:.6e} {amps:.6e} {aimed:.7f} "
                             f"{aimed:.7f} {out:.7f}")
    for column in range(4):
        swing = 0.0 if column < 2 else REFERENCE_SWING
        for row, (gain, offset) in enumerate(rows):
            lines.append(f"calibration: {row} {column} {swing:.7f} {offset + gain * swing:.7f}")
    return lines


def gain_case(folder, darks, row="gain_spread"):
    write(os.path.join(folder, "spec", "values.csv"),
          [f"# gain run values ({NOTE})", "row,where,value,unit,netlist", f'{row},"tt, sigma/mean of {len(darks)} samples",0.0056,1,schematic'])
    for index, dark in enumerate(darks, 1):
        lines = [f"* gain sample {index} ({NOTE})", "gain = 1.0700000000e+00"]
        if dark is not None:
            lines.insert(1, f"out_dark            =  {dark:.6e}")
        write(os.path.join(folder, "spec", "gain", f"tt_sample_{index}", "run.log"), lines)


def main():
    write("records_transfer_known.log", transfer_lines(TRANSFER_BUMP))
    garbled = transfer_lines(TRANSFER_BUMP)
    garbled[6] = "point: 1.800000 1.300000 -0.0500O00"
    write("records_transfer_garbled.log", garbled)
    short = transfer_lines(TRANSFER_BUMP)
    short[4] = short[4].rsplit(" ", 1)[0]
    write("records_transfer_short.log", short)

    write("records_strip_known.log", strip_lines())
    write("records_strip_missing.log", strip_lines(skip=(1, 1, 3)))

    gain_case("records_gain_known", [-0.50, -0.51, -0.49])
    gain_case("records_gain_no_dark", [-0.50, None, -0.49])
    gain_case("records_gain_no_row", [-0.50, -0.51, -0.49], row="power")


if __name__ == "__main__":
    main()
