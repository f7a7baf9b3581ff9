# =============================================================================
# make_cases.py      Writes the run-log cases of the script tests
# =============================================================================

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
SWINGS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]


def write(name, title, lines):
    with open(os.path.join(HERE, name), "w", encoding="utf-8") as handle:
        handle.write(f"* {title} (written by make_cases.py)\n")
        handle.write("\n".join(lines) + "\n")


# error +d, -d, -d, +d at swings 0.1, 0.3, 0.6, 0.8 is orthogonal to the line fit,
# so the residual is exactly d
def row_reads(row, error):
    bumps = {0.1: error, 0.3: -error, 0.6: -error, 0.8: error}
    lines = []
    for index, swing in enumerate(SWINGS):
        out = 0.9 * swing - 0.5 + bumps.get(swing, 0.0)
        lines.append(f"read: {row} {index % 2} {index // 2 + 1} 1.7000 {1.7 - swing:.4f} {out:.6f}")
    return lines


def sweep_points(error):
    bumps = {0.1: error, 0.3: -error, 0.6: -error, 0.8: error}
    return [f"point: 1.7000 {1.7 - s:.4f} {0.9 * s - 0.5 + bumps.get(s, 0.0):.6f}" for s in SWINGS]


def pairs(sign, tone_part, shared_part, phase_count, offset_deg=0.0):
    """One run's dark pairs: a shared sine, plus the tone part times the sign."""
    lines = []
    for index in range(phase_count):
        phase = offset_deg + 360.0 * index / phase_count
        out = (-0.5 + shared_part * math.cos(math.radians(phase) + 1.1)
               + sign * tone_part * math.cos(math.radians(phase) - 0.7))
        lines.append(f"pair: {sign} {phase:.3f} {out:.9f}")
    return lines


def psrr_runs(tone_part=100e-6, shared_part=300e-6, vdd=0.010, vddh=0.0, phase_count=8,
              minus_offset_deg=0.0, minus_count=None, minus=True):
    """A sign-flipped pair of runs with their tone records."""
    minus_count = phase_count if minus_count is None else minus_count
    lines = [f"tone: 1 {vdd} {vddh}"] + pairs(1, tone_part, shared_part, phase_count, 10.0)
    if minus:
        lines += [f"tone: -1 {vdd} {vddh}"]
        lines += pairs(-1, tone_part, shared_part, phase_count, 10.0 + minus_offset_deg)[:minus_count]
    return lines


def noise_case(folder, with_total=True, caps="1e-12 1e-12 1e-12", plate_switch="nan", fd_cap="2e-15"):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    records = ["noise_gain: 1.0"]
    if caps is not None:
        records.append(f"noise_caps: {caps}")
    if fd_cap is not None:
        records.append(f"noise_fd_cap: {fd_cap}")
    write(os.path.join(folder, "run.log"), "noise: gain 1", records)
    parts = {
        "onoise_total": 300e-6,
        "onoise_total.m.xrload.xm1.msky130_fd_pr__nfet_05v0_nvt": 150e-6,
        "onoise_total.m.xrload.xm1.msky130_fd_pr__nfet_05v0_nvt.id": 149e-6,
        "onoise_total.m.xconv.xm3.msky130_fd_pr__nfet_01v8": 200e-6,
        "onoise_total.m.xconv.xm3.msky130_fd_pr__nfet_01v8.1overf": 20e-6,
        "onoise_total_r.xrep.xrz.rbody": 100e-6,
        "onoise_total_r.xrep.xrz.rbody_thermal": 100e-6,
        "onoise_total.m.xrep.xm1.msky130_fd_pr__pfet_01v8": 100e-6,
        "onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": 50e-6,
        "onoise_total.m.xcore.xtn.msky130_fd_pr__nfet_g5v0d10v5": plate_switch,
        "inoise_total": 1.0,
    }
    if not with_total:
        del parts["onoise_total"]
    lines = []
    for name, value in parts.items():
        lines.append(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6e}")
    write(os.path.join(folder, "noise_parts.txt"), "noise parts", lines)


if __name__ == "__main__":
    noise_case("noise_known")
    noise_case("noise_no_total", with_total=False)
    noise_case("noise_no_caps", caps=None)
    noise_case("noise_caps_garbled", caps="1e-12 1e-12")
    noise_case("noise_no_fd_cap", fd_cap=None)
    noise_case("noise_fd_cap_zero", fd_cap="0")
    header = ["Circuit: readout", "power_mw = 0.5"]
    write("pattern_row0.log", "pattern: row 0 off by 4.5 mV", header + row_reads(0, 0.0045) + row_reads(1, 0.0))
    write("pattern_row1.log", "pattern: row 1 off by 9 mV, row 0 by 4.5 mV",
          header + row_reads(0, 0.0045) + row_reads(1, 0.009))
    write("pattern_missing.log", "pattern: one read missing", (row_reads(0, 0) + row_reads(1, 0))[:-1])
    garbled = row_reads(0, 0) + row_reads(1, 0)
    garbled[5] = garbled[5].replace(" 1.7000 ", " 1.7000 x ")
    write("pattern_garbled.log", "pattern: a read with an extra word", garbled)
    write("residual_known.log", "residual: 9 mV bumps on a 0.63 V span", sweep_points(0.009))
    write("psrr_known.log", "psrr: 10 mV on VDD, 100 uV tone part under a 300 uV shared part",
          psrr_runs())
    write("psrr_vddh_known.log", "psrr: 20 mV on VDDH, 50 uV tone part under a 200 uV shared part",
          psrr_runs(50e-6, 200e-6, vdd=0.0, vddh=0.020))
    write("psrr_three_phases.log", "psrr: only three phases", psrr_runs(phase_count=3))
    write("psrr_no_tone.log", "psrr: tone records missing",
          [line for line in psrr_runs() if not line.startswith("tone:")])
    write("psrr_both_supplies.log", "psrr: the tone on both supplies", psrr_runs(vddh=0.010))
    write("psrr_misaligned.log", "psrr: the flipped run 45 degrees off", psrr_runs(minus_offset_deg=45.0))
    write("psrr_short_run.log", "psrr: the flipped run one pair short", psrr_runs(minus_count=7))
    write("psrr_missing_run.log", "psrr: the flipped run missing", psrr_runs(minus=False))
