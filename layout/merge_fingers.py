"""Extracted netlist with parallel fingers merged"""

import argparse
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_device(line):
    """Name, nets, model and parameters of one X line."""
    words = line.split()
    params = {}
    nets = []
    model = None
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = float(value)
            except ValueError as problem:
                raise NetlistError(f"cannot read {word} in: {line}") from problem
        elif params:
            raise NetlistError(f"a net after the parameters in: {line}")
        else:
            nets.append(word)
    if len(nets) < 2:
        raise NetlistError(f"no model in: {line}")
    model = nets.pop()
    return words[0], nets, model, params


def orient(nets, params):
    """Drain and source in a fixed order, with their areas swapped to match."""
    drain, gate, source, body = nets
    if drain <= source:
        return (drain, gate, source, body), params
    swapped = dict(params)
    swapped["ad"], swapped["as"] = params.get("as", 0.0), params.get("ad", 0.0)
    swapped["pd"], swapped["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
    return (source, gate, drain, body), swapped


def merge(text):
    """The netlist with every group of parallel MOS fingers of one size as one device with m."""
    lines = text.splitlines()
    out = []
    groups = {}
    order = []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                out.append(device_line(key, groups[key]))
            groups, order, inside = {}, [], False
        if inside and keyword.startswith("x") and MOS.search(line):
            name, nets, model, params = parse_device(line)
            if len(nets) != 4:
                raise NetlistError(f"a MOS without four nets: {line}")
            if "m" in params or "mult" in params or "nf" in params:
                raise NetlistError(f"a MOS that already has a multiplier: {line}")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"a MOS without {key}: {line}")
            nets, params = orient(nets, params)
            key = (model, nets, params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "count": 0, **{area: 0.0 for area in AREAS}}
                order.append(key)
            group = groups[key]
            group["count"] += 1
            for area in AREAS:
                group[area] += params.get(area, 0.0)
            continue
        out.append(line)
    if inside:
        raise NetlistError("a .subckt without .ends")
    return "\n".join(out) + "\n"


def device_line(key, group):
    """One X line for a group of fingers, each with its mean junction."""
    model, nets, width, length = key
    count = group["count"]
    areas = " ".join(f"{area}={group[area] / count:.6g}" for area in AREAS)
    # The kit's models scale mismatch by mult and current by m, so a group carries both.
    return (f"{group['name']} {' '.join(nets)} {model} {areas} w={width:.6g} l={length:.6g} "
            f"mult={count} m={count}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist, encoding="utf-8") as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, NetlistError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        sys.exit(1)
    before = sum(1 for line in text.splitlines() if MOS.search(line) and line[:1].lower() == "x")
    after = sum(1 for line in merged.splitlines() if MOS.search(line) and line[:1].lower() == "x")
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(f"* {args.netlist} with parallel fingers merged by layout/merge_fingers.py\n")
        handle.write(merged)
    print(f"merge_fingers: {args.netlist}, {before} MOS lines into {after}")


if __name__ == "__main__":
    main()
