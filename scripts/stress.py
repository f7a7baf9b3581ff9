# =============================================================================
# stress.py      Largest voltage across every 1.8 V and 5 V device
# =============================================================================

import re
import sys

import runlog

# voltage class of each kit device that the slice uses
CLASSES = {
    "nfet_01v8": "1v8", "pfet_01v8": "1v8", "nfet_01v8_lvt": "1v8", "pfet_01v8_lvt": "1v8",
    "pfet_01v8_hvt": "1v8",
    "nfet_g5v0d10v5": "5v", "pfet_g5v0d10v5": "5v", "nfet_05v0_nvt": "5v",
    "diode_pw2nd_05v5": "5v",
}
TERMINALS = {"m": 4, "d": 2}
GROUND = {"0", "gnd"}
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
# a kit device is a subcircuit whose one element is named after it
KIT_DEVICE = re.compile(r"\.[md]sky130_fd_pr__(\w+)$")


def numbered_lines(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return list(enumerate(handle, 1))
    except OSError:
        raise runlog.RecordError(f"{what} {path} is missing")


def read_devices(path):
    """Rated devices of an expanded ngspice listing: (name, class, nodes)."""
    devices = []
    for number, line in numbered_lines(path, "listing"):
        match = LISTING_LINE.match(line)
        if not match:
            continue
        name, rest = match[1].lower(), match[2].split()
        count = TERMINALS.get(name[0])
        if count is None:
            continue
        if len(rest) <= count:
            raise runlog.RecordError(f"{path}:{number}: device {name} has too few nodes")
        device = KIT_DEVICE.search(name)
        if not device:
            raise runlog.RecordError(f"{path}:{number}: {name} is not a kit device")
        kind = CLASSES.get(device[1])
        if kind is None:
            raise runlog.RecordError(f"{path}:{number}: {device[1]} has no voltage class")
        devices.append((name, kind, [node.lower() for node in rest[:count]]))
    if not devices:
        raise runlog.RecordError(f"listing {path} holds no rated device")
    return devices


def node_value(node):
    return "0" if node in GROUND else f"v({node})[peak]"


def control(devices):
    """ngspice lines that print the largest voltage across each terminal pair."""
    lines = ["* terminal pairs of every rated device", ".control"]
    for name, kind, nodes in devices:
        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                a, b = nodes[first], nodes[second]
                if a == b or {a, b} <= GROUND:
                    continue
                if b in GROUND:
                    difference = f"v({a})"
                elif a in GROUND:
                    difference = f"v({b})"
                else:
                    difference = f"v({a})-v({b})"
                lines.append(f"let pair = vecmax(abs({difference}))")
                # index of the last time point at the peak
                lines.append(f"let peak = vecmax((abs({difference}) ge pair) * vector(length(time)))")
                lines.append("let when = time[peak]")
                lines.append(f"let first = {node_value(a)}")
                lines.append(f"let second = {node_value(b)}")
                lines.append(f'echo "stress: {kind} {name} {a} {b} $&pair $&when $&first $&second"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_pairs(path):
    """Records 'stress: CLASS DEVICE NODE NODE VOLTS [TIME VOLTS VOLTS]' of a run log.

    The optional fields are the time of the peak and each node's voltage there.
    """
    pairs = []
    for number, line in numbered_lines(path, "run log"):
        words = line.split()
        if not words or words[0] != "stress:":
            continue
        if len(words) not in (6, 9) or words[1] not in ("1v8", "5v"):
            raise runlog.RecordError(f"{path}:{number}: a 'stress' record needs a class, a device, two nodes "
                                     "and a value, then optionally a time and two node voltages")
        try:
            values = [float(word) for word in words[5:]]
        except ValueError:
            raise runlog.RecordError(f"{path}:{number}: the stress value is not a number")
        peak = tuple(values[1:]) if len(values) == 4 else None
        pairs.append((words[1], words[2], words[3], words[4], values[0], peak))
    return pairs


def worst(pairs):
    """The largest pair of each class, with its device."""
    found = {}
    for kind, name, a, b, volts, _ in pairs:
        if kind not in found or volts > found[kind][0]:
            found[kind] = (volts, name, a, b)
    for kind in ("1v8", "5v"):
        if kind not in found:
            raise runlog.RecordError(f"no {kind} device was measured")
    return found


def ranking(pairs, kind, count):
    """The largest pair of each device of a class, largest first."""
    largest = {}
    for pair in pairs:
        if pair[0] == kind and (pair[1] not in largest or pair[4] > largest[pair[1]][4]):
            largest[pair[1]] = pair
    return sorted(largest.values(), key=lambda pair: pair[4], reverse=True)[:count]


def describe(pair):
    _, name, a, b, volts, peak = pair
    if peak is None:
        return f"{volts:.4f} V {name} between {a} and {b}"
    when, first, second = peak
    return f"{volts:.4f} V {name} between {a} ({first:.4f} V) and {b} ({second:.4f} V) at {when * 1e6:.4f} us"


def report(path):
    pairs = read_pairs(path)
    for kind, (volts, name, a, b) in sorted(worst(pairs).items()):
        print(f"stress_{kind}_v = {volts:.4f}")
        print(f"stress_{kind}_worst: {name} between {a} and {b}")

    # largest devices of each class
    for kind in ("1v8", "5v"):
        for pair in ranking(pairs, kind, 12):
            print(f"stress_{kind}_device: {describe(pair)}")


def main(argv):
    if len(argv) == 4 and argv[1] == "pairs":
        try:
            text = control(read_devices(argv[2]))
            with open(argv[3], "w", encoding="utf-8") as handle:
                handle.write(text)
        except runlog.RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        runlog.main(report)


if __name__ == "__main__":
    main(sys.argv)
