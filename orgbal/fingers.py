# ==============================================================================
# fingers.py  parallel fingers of an extraction merged into devices
# ==============================================================================
"""Merge the parallel MOS fingers of a Magic extraction into one device each.

Magic writes one device for every finger, which multiplies the device count of
a transient by the finger count. Fingers with the same model, length, finger
width, gate, bulk and source-drain pair become one device with nf fingers,
their widths and junctions summed. Capacitors, resistors and the wiring
capacitance are kept as extracted. The kit scales MOS mismatch with the total
width, so the merged device draws the same spread as its fingers together.

Usage: python3 -m orgbal.fingers EXTRACTED MERGED
"""

import sys
from pathlib import Path

MOS = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """Return the merged netlist and the finger and device counts."""
    groups = {}
    order = []
    kept = []
    fingers = 0
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5].startswith(MOS):
            drain, gate, source, bulk, model = fields[1:6]
            params = dict(field.split("=", 1) for field in fields[6:])
            if "nf" in params and number(params["nf"]) != 1:
                raise ValueError(f"already a multi-finger device: {line}")
            pair = tuple(sorted((drain, source)))
            key = (pair, gate, bulk, model, params["w"], params["l"])
            junction = [number(params.get(name, "0")) for name in ("ad", "as", "pd", "ps")]
            if (drain, source) != pair:
                junction = [junction[1], junction[0], junction[3], junction[2]]
            if key not in groups:
                groups[key] = [0, 0.0, 0.0, 0.0, 0.0]
                order.append(key)
            total = groups[key]
            total[0] += 1
            for index, value in enumerate(junction):
                total[index + 1] += value
            fingers += 1
        else:
            kept.append(line)

    devices = []
    for index, key in enumerate(order):
        (drain, source), gate, bulk, model, width, length = key
        count, ad, as_, pd, ps = groups[key]
        devices.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} "
            f"w={number(width) * count:.6g} l={length} nf={count} "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")

    out = []
    for line in kept:
        if line.lower().startswith(".ends"):
            out.extend(devices)
        out.append(line)
    return "\n".join(out) + "\n", fingers, len(devices)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source, target = Path(argv[1]), Path(argv[2])
    text, fingers, devices = merge(source.read_text())
    lines = text.splitlines()
    banner = f"* parallel fingers merged by orgbal.fingers: {fingers} fingers in {devices} devices"
    lines.insert(1 if lines and lines[0].startswith("*") else 0, banner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
