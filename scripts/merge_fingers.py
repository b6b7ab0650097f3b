"""Merge the parallel fingers of an extracted netlist into one device each."""

import re
import sys

MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text):
    found = {}
    for pair in text.split():
        name, _, value = pair.partition("=")
        found[name] = value
    return found


def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        match = MOSFET.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if set(values) - set(SUMMED) - {"l", "nf", "m"} or values.get("m", "1") != "1":
            raise SystemExit(f"merge_fingers: unexpected parameters on {name}: {rest}")
        key = (model, gate, body, frozenset((drain, source)), values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           **{item: 0.0 for item in SUMMED}}
            order.append(key)
        group = groups[key]
        group["fingers"] += int(values.get("nf", "1"))
        group["w"] += float(values["w"])
        same = drain == group["drain"]
        group["ad"] += float(values["ad"] if same else values["as"])
        group["as"] += float(values["as"] if same else values["ad"])
        group["pd"] += float(values["pd"] if same else values["ps"])
        group["ps"] += float(values["ps"] if same else values["pd"])
    merged = []
    for key in order:
        model, gate, body, _, length = key
        group = groups[key]
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"w={group['w']:.6g} l={length} nf={group['fingers']} ad={group['ad']:.6g} "
                      f"as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + merged + kept[end:], len(order), sum(group["fingers"] for group in groups.values())


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    lines, devices, fingers = merge(lines)
    header = f"* written by scripts/merge_fingers.py from {source}: {fingers} fingers merged into {devices} devices"
    with open(target, "w") as handle:
        handle.write("\n".join([header] + lines) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    main(*sys.argv[1:])
