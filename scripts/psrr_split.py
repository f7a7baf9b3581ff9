# =============================================================================
# psrr_split.py      Supply tone split by 1.8 V pin group
# =============================================================================

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys

import psrr
import runlog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GROUPS = ["drivers", "dds", "shifters", "mux", "gate"]
WEIGHTS_LINE = ".param rereset=0 transfer=1"


def group_deck(group, groups):
    """The psrr deck with the tone on one group's 1.8 V pins."""
    with open(os.path.join(ROOT, "benches", "psrr.sp"), encoding="utf-8") as handle:
        deck = handle.read()
    if WEIGHTS_LINE not in deck:
        raise runlog.RecordError("benches/psrr.sp no longer has the line the split follows")
    weights = " ".join(f"on_{name}={1 if name == group else 0}" for name in groups)
    return deck.replace(WEIGHTS_LINE, f"{WEIGHTS_LINE}\n.param on_vdd=1 on_vddh=0 {weights}")


def run_group(group, groups, corner, folder):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"psrr_{group}.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(group_deck(group, groups))
    config = os.path.join(folder, f"psrr_{group}.toml")
    with open(config, "w", encoding="utf-8") as handle:
        handle.write(f'include = "signoff/safrix.toml"\n[[bench]]\nname = "psrr_{group}"\n'
                     f'deck = "{os.path.relpath(deck, ROOT)}"\nminutes = 90\n')
    out = os.path.join(folder, group)
    result = subprocess.run(["signoff", "sim", os.path.relpath(config, ROOT), f"psrr_{group}",
                             "--corner", corner, "--out", os.path.relpath(out, ROOT)],
                            cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(out, "spec", f"psrr_{group}", corner, "run.log")
    if result.returncode != 0 and not os.path.isfile(log):
        raise runlog.RecordError(f"{group}: signoff sim failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    tones = runlog.read_records(log, "tone", ["sign", "vdd_v", "vddh_v"])
    pairs = runlog.read_records(log, "pair", ["sign", "phase_deg", "out"])
    _, tone = psrr.toned_supply(tones)
    tone_part, shared = psrr.split_runs([p for p in pairs if p["sign"] > 0],
                                        [p for p in pairs if p["sign"] < 0])
    return tone, psrr.fitted_amplitude(tone_part), psrr.fitted_amplitude(shared)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/psrr_split")
    arguments = parser.parse_args()
    groups = arguments.groups.split(",")
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        sys.exit(f"error: unknown groups {unknown}, known {GROUPS}")

    # every group weight is written, so a group left out of --groups is silent
    folder = os.path.join(ROOT, arguments.out, arguments.corner)
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {g: pool.submit(run_group, g, GROUPS, arguments.corner, folder) for g in groups}
    print(f"tone split at {arguments.corner} (benches/psrr.sp, one group of 1.8 V pins at a time)")
    print(f"{'group':10s} {'tone part uV':>13s} {'shared uV':>10s} {'alone dB':>9s}")
    failed = False
    for group in groups:
        try:
            tone, amplitude, shared = futures[group].result()
            # the deck prints the output to 0.1 uV, so a smaller tone part reads as none
            alone = f"{20 * math.log10(tone / amplitude):9.2f}" if amplitude > 0 else "  no part"
            print(f"{group:10s} {amplitude * 1e6:13.1f} {shared * 1e6:10.1f} {alone}")
        except runlog.RecordError as error:
            failed = True
            print(f"{group:10s} error: {error}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
