"""Magic writes each gate finger as its own transistor. Fingers with the same gate, bulk, length,
finger width and pair of diffusion nets are written back as one device with ng fingers, its width
and junctions summed.

The kit's models scale part of the gate fringe by device and not by finger, and give a device whose
as is 0 their own junctions, so Magic's fingers read several fF more on each drawn device than the
device itself. Folded, they simulate as the schematic's device does.

usage: python3 layout/fold.py EXTRACTED.spice FOLDED.spice"""

import re
import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)


def number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not found:
        raise ValueError(f"cannot read the number '{text}'")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def joined(lines):
    """SPICE lines with their + continuations folded in."""
    whole = []
    for line in lines:
        if line.startswith("+") and whole:
            whole[-1] += " " + line[1:].strip()
        else:
            whole.append(line.rstrip("\n"))
    return whole


def fold(lines):
    groups = defaultdict(list)
    kept, first = [], {}
    for line in joined(lines):
        words = line.split()
        if line.startswith("*") and not kept:
            kept.append(line.rstrip() + ", fingers folded by layout/fold.py")
            continue
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not MOS.match(words[5]):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        fingers = int(values.pop("ng", "1"))
        w = number(values.pop("w"))
        junction = {key: number(values.pop(key, "0")) for key in ("as", "ad", "ps", "pd")}
        key = (model, gate, bulk, *sorted((drain, source)), round(w / fingers * 1e12), values.pop("l"), tuple(sorted(values.items())))
        if key not in first:
            first[key] = len(kept)
            kept.append(None)
        groups[key].append((drain, source, fingers, w, junction))

    for key, members in groups.items():
        model, gate, bulk, low, high, _, length, extra = key
        area, perimeter = defaultdict(float), defaultdict(float)
        for drain, source, _, _, junction in members:
            area[drain] += junction["ad"]
            perimeter[drain] += junction["pd"]
            area[source] += junction["as"]
            perimeter[source] += junction["ps"]
        drain, source = members[0][0], members[0][1]
        if drain == source:
            # a shorted dummy: both diffusions are one net, so each side takes half
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, pd, as_, ps = area[drain], perimeter[drain], area[source], perimeter[source]
        fingers = sum(member[2] for member in members)
        width = sum(member[3] for member in members)
        others = " ".join(f"{name}={value}" for name, value in extra)
        kept[first[key]] = (f"XF{first[key]} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length} ng={fingers} "
                            f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} {others}").rstrip()
    return kept, sum(len(members) for members in groups.values()), len(groups)


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines, fingers, devices = fold(handle.readlines())
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{fingers} fingers folded into {devices} transistors, {target}")


if __name__ == "__main__":
    main()
