# =============================================================================
# noise.py      Read noise referred to FD from the .noise parts
# =============================================================================

import math
import os

import runlog

BOLTZMANN = 1.380649e-23
SHARES = {"row load": ".xrload.", "conveyor": ".xconv.", "replica": ".xrep.", "pixel": ".xpix."}


def read_parts(path):
    """Integrated output noise by device, from 'print all' of the noise2 plot."""
    if not os.path.isfile(path):
        raise runlog.RecordError(f"noise parts {path} are missing")
    parts = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 3 or words[1] != "=":
                continue
            if not words[0].startswith("onoise_total"):
                continue
            try:
                parts[words[0]] = float(words[2])
            except ValueError:
                raise runlog.RecordError(f"{path}:{number}: noise value is not a number")
    if "onoise_total" not in parts:
        raise runlog.RecordError(f"{path} has no onoise_total")
    return parts


def device_parts(parts):
    """One entry a device: an entry whose name extends another's, after a '.' or
    '_', is one of that device's noise sources."""
    names = set(parts) - {"onoise_total"}
    devices = {}
    for name in names:
        component = any(name[:cut] in names for cut in range(len(name)) if name[cut] in "._")
        if not component:
            devices[name[len("onoise_total") + 1:]] = parts[name]
    return devices


def read_noise(total_v, gain, cap_f, temp_c):
    """Two samples, each with the sampled node's noise and the capacitor's kT/C."""
    if gain <= 0:
        raise runlog.RecordError("the FD to sampled-node gain must be positive")
    if cap_f <= 0:
        raise runlog.RecordError("the sampling capacitance must be positive")
    ktc = BOLTZMANN * (temp_c + 273.15) / cap_f
    one_sample = (total_v ** 2 + ktc) / gain ** 2
    return math.sqrt(2 * one_sample)


def shares(total_v, devices):
    result = {}
    for label, key in SHARES.items():
        power = sum(value ** 2 for name, value in devices.items() if key in name)
        result[label] = power / total_v ** 2 * 100
    return result


def report(path):
    folder = os.path.dirname(path)
    gains = runlog.read_records(path, "noise_gain", ["gain"])
    caps = runlog.read_records(path, "noise_cs", ["farad"])
    if len(gains) != 1 or len(caps) != 1:
        raise runlog.RecordError("expected one 'noise_gain' and one 'noise_cs' record")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise runlog.RecordError("SIGNOFF_TEMP is not set to a temperature")
    parts = read_parts(os.path.join(folder, "noise_parts.txt"))
    total = parts["onoise_total"]
    for label, pct in shares(total, device_parts(parts)).items():
        print(f"share_{label.replace(' ', '_')}_pct = {pct:.2f}")
    print(f"sampled_node_uv = {total * 1e6:.2f}")
    print(f"read_noise_mv = {read_noise(total, gains[0]['gain'], caps[0]['farad'], temp) * 1e3:.4f}")


if __name__ == "__main__":
    runlog.main(report)
