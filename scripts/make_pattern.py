# =============================================================================
# make_pattern.py      Writes benches/pattern.inc, the readout photocurrents
# =============================================================================

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# sequencer timing in 50 ns ticks from its reset release at 1 us: integration
# runs from the end of the initial transfer (tick 11) to the transfer of read i,
# at 148 + 92 i. The light is shut 500 ns after that transfer, so no read diode
# runs into forward bias later. The slice starts from power-up with every node
# at zero, so the light also waits for the initial reset: a photocurrent into a
# photodiode at 0 V forward biases it and stops the time step.
TICK = 50e-9
RELEASE = 1e-6 + TICK
INTEGRATE = 11
SHUT = 500e-9
START = (RELEASE + INTEGRATE * TICK) * 1e9
PD_FARAD = 15e-15
SHARE = 0.8

# FD swing of each photodiode, 16 distinct values from 0.05 to 0.80 V
ORDER = [11, 3, 14, 6, 0, 9, 15, 5, 8, 13, 2, 10, 7, 1, 12, 4]


def transfer_tick(column, diode):
    return 148 + 92 * (2 * (diode - 1) + column)


def integration_time(column, diode):
    return (transfer_tick(column, diode) - INTEGRATE) * TICK


def main():
    lines = ["* ==============================================================================",
             "* pattern.inc      Photocurrents of the readout pattern",
             "* ==============================================================================",
             "",
             "* Written by scripts/make_pattern.py. Each current gives its photodiode's FD",
             "* an aimed swing, assuming 15 fF of diode and 0.8 of the charge shared onto FD,",
             "* and stops once that photodiode has been read.",
             "* The readout judges every read against the FD swing it really made.",
             ""]
    index = 0
    for row in range(2):
        for column in range(2):
            for diode in range(1, 5):
                swing = 0.05 + 0.05 * ORDER[index]
                current = swing * PD_FARAD / (SHARE * integration_time(column, diode)) * 1e12
                shut = (RELEASE + transfer_tick(column, diode) * TICK + SHUT) * 1e9
                lines.append(f"Ipd{row}{column}{diode} pd{row}{column}{diode} 0 "
                             f"pwl(0 0 {START:.0f}n 0 {START + 10:.0f}n {current:.2f}p "
                             f"{shut:.0f}n {current:.2f}p {shut + 10:.0f}n 0)"
                             f"    $ FD swing {swing:.2f} V")
                index += 1
    with open(os.path.join(ROOT, "benches", "pattern.inc"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
