# =============================================================================
# noise.py      Read noise referred to FD from the .noise parts
# =============================================================================

import math
import os

import runlog

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
BLOCKS = {"row load": ".xrload.", "conveyor": ".xconv.", "rail": ".xrail.", "replica": ".xrep.",
          "pixel": ".xpix."}

# The plate switches, RG and the auto-zero switches make the kT/C terms of the
# SC stage, which sc_terms() adds; in .noise the fully-on 5 V switch gives
# negative or nan thermal noise, so these devices are left out of the sum.
PLATE_NETWORK = ".xcore."
AMPLIFIER = ".xota."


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


def sampled_power(devices):
    """Power across CS from every device outside the plate network, V^2."""
    power = 0.0
    for name, value in devices.items():
        if PLATE_NETWORK in name:
            continue
        if not math.isfinite(value):
            raise runlog.RecordError(f"noise of {name} is not finite")
        power += value ** 2
    if power <= 0:
        raise runlog.RecordError("no noise outside the plate network")
    return power


def sc_terms(cs_f, cf_f, cn_f, temp_c):
    """kT/C terms of the SC stage over two samples, referred to the plate, V^2.

    plate: CS at each sample. reference side: CS_N at each sample, its charge
    over CS. auto-zero: the charge frozen on XP and on XN when PAZ falls, with
    CS and CF on each node, over CS.
    """
    for label, value in (("CS", cs_f), ("CF", cf_f), ("CS_N", cn_f)):
        if not value > 0:
            raise runlog.RecordError(f"{label} must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    return {
        "plate": 2 * kt / cs_f,
        "reference side": 2 * kt * cn_f / cs_f ** 2,
        "auto-zero": 2 * kt * (cs_f + cf_f) / cs_f ** 2,
    }


def read_noise(sampled_v, gain, terms):
    """Two samples of the sampled noise plus the SC terms, referred to FD."""
    if gain <= 0:
        raise runlog.RecordError("the FD to plate gain must be positive")
    power = 2 * sampled_v ** 2 + sum(terms.values())
    return math.sqrt(power) / gain


def conversion_gain(fd_cap_f):
    """FD volts per electron."""
    if not fd_cap_f > 0:
        raise runlog.RecordError("the FD capacitance must be positive")
    return ELECTRON / fd_cap_f


def shares(devices, terms):
    """Each block's part of the read-noise power, in %."""
    sampled = {label: 2 * sum(value ** 2 for name, value in devices.items() if key in name)
               for label, key in BLOCKS.items()}
    sampled["SC stage"] = 2 * sum(value ** 2 for name, value in devices.items()
                                  if AMPLIFIER in name) + sum(terms.values())
    total = 2 * sampled_power(devices) + sum(terms.values())
    result = {label: power / total * 100 for label, power in sampled.items()}
    result["other"] = 100 - sum(result.values())
    return result


def report(path):
    folder = os.path.dirname(path)
    gains = runlog.read_records(path, "noise_gain", ["gain"])
    caps = runlog.read_records(path, "noise_caps", ["cs", "cf", "cn"])
    fd_caps = runlog.read_records(path, "noise_fd_cap", ["fd_cap"])
    if len(gains) != 1 or len(caps) != 1 or len(fd_caps) != 1:
        raise runlog.RecordError("expected one 'noise_gain', one 'noise_caps' and one 'noise_fd_cap' record")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise runlog.RecordError("SIGNOFF_TEMP is not set to a temperature")

    devices = device_parts(read_parts(os.path.join(folder, "noise_parts.txt")))
    sampled = math.sqrt(sampled_power(devices))
    terms = sc_terms(caps[0]["cs"], caps[0]["cf"], caps[0]["cn"], temp)
    gain = gains[0]["gain"]

    for label, pct in shares(devices, terms).items():
        print(f"share_{label.replace(' ', '_').replace('-', '_').lower()}_pct = {pct:.2f}")
    print(f"sampled_plate_uv = {sampled * 1e6:.2f}")
    for label, power in terms.items():
        print(f"sc_{label.replace(' ', '_').replace('-', '_')}_uv = {math.sqrt(power) / gain * 1e6:.2f}")
    volts_per_electron = conversion_gain(fd_caps[0]["fd_cap"])
    noise_v = read_noise(sampled, gain, terms)
    print(f"fd_cap_ff = {fd_caps[0]['fd_cap'] * 1e15:.2f}")
    print(f"conversion_gain_uv_per_e = {volts_per_electron * 1e6:.2f}")
    print(f"read_noise_e = {noise_v / volts_per_electron:.2f}")
    print(f"read_noise_mv = {noise_v * 1e3:.4f}")


if __name__ == "__main__":
    runlog.main(report)
