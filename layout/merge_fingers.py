#!/usr/bin/env python3
"""Parallel finger merge of the extracted core"""

import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")
FOLD_WIDTH = 3.0


class NetlistError(Exception):
    pass


def parse_device(line):
    # name, drain, gate, source, bulk, model, then key=value sizes
    words = line.split()
    if len(words) < 7 or not MOSFET.match(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"not a size: {word!r} in {line.strip()!r}")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"not a number: {word!r} in {line.strip()!r}") from None
    for key in ("w", "l", *AREAS):
        if key not in sizes:
            raise NetlistError(f"no {key} in {line.strip()!r}")
    if sizes.get("nf", 1) != 1 or sizes.get("m", 1) != 1:
        raise NetlistError(f"already folded: {line.strip()!r}")
    return words[0], words[1:5], words[5], sizes


def merge(lines):
    # equal fingers on the same gate, bulk and channel ends become one device
    # Analog fingers (FOLD_WIDTH and wider) fold into nf fingers, as the schematic draws them, so
    # that the mismatch is drawn for the device's whole area. Logic fingers become one device
    # of multiplicity m with the fingers' mean junction areas: the kit's bins fail for some
    # narrow folded sizes (w=6 nf=3 at l=0.15 stops on a negative mobility), and left apart they
    # made a budget session five times slower. Copies made with m share one finger's mismatch
    # draw, so they also get the kit's mult, which divides that draw by sqrt(mult) as for one
    # device of the whole area.
    groups = {}
    kept = []
    for line in lines:
        if line.startswith(("+", " ")):
            raise NetlistError(f"continuation lines are not expected: {line.strip()!r}")
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, sizes = device
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, sizes["l"], sizes["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            kept.append(key)
        if drain != groups[key]["drain"]:
            sizes = dict(sizes, ad=sizes["as"], pd=sizes["ps"], **{"as": sizes["ad"], "ps": sizes["pd"]})
        groups[key]["fingers"].append(sizes)
    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, bulk, ends, length, width = item
        group = groups[item]
        fingers = group["fingers"]
        count = len(fingers)
        if width >= FOLD_WIDTH:
            area = {key: sum(finger[key] for finger in fingers) for key in AREAS}
            size = f"w={width * count:.6g} l={length:.6g} nf={count}"
        else:
            area = {key: sum(finger[key] for finger in fingers) / count for key in AREAS}
            size = f"w={width:.6g} l={length:.6g} m={count} mult={count}"
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"ad={area['ad']:.6g} pd={area['pd']:.6g} as={area['as']:.6g} ps={area['ps']:.6g} {size}\n")
    fingers = sum(len(group["fingers"]) for group in groups.values())
    return merged, fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source}: no subcircuit")
        merged, fingers, devices = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write("* merged parallel fingers, written by layout/merge_fingers.py\n")
        handle.writelines(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
