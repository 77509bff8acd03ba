#!/usr/bin/env python3
"""Magic's extracted netlist with the fingers of each transistor merged into one instance.

Magic extracts one device a finger, so a 64-finger pair is 64 BSIM4 instances to
evaluate at every time point. Fingers that share model, length, finger width and
nodes (drain and source in either order) become one instance of one finger with
m = N, and mult = N for the kit's mismatch, which scales as 1/sqrt(l w mult): the one
draw then has the spread of the N fingers' independent draws. Each copy takes the
fingers' mean ad, as, pd and ps, so the junctions add up to the extracted ones.
Every other line (capacitors, MIM units, resistors) passes through unchanged.

usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""
import collections
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
AREAS = ("ad", "pd", "as", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.I)


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"unread number {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def parse(line):
    tokens = line.split()
    nodes, model, params = [], None, {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        elif model is None and MOS.match(token):
            model = token
        elif model is None:
            nodes.append(token)
        else:
            raise ValueError(f"unread token {token!r} in: {line}")
    return tokens[0], nodes, model, params


def merge(lines):
    out, groups = [], collections.OrderedDict()
    inside = False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            inside, groups = True, collections.OrderedDict()
            out.append(line)
            continue
        if low.startswith(".ends"):
            for (model, d, g, s, b, l, wf), fingers in groups.items():
                name = fingers[0][0]
                count = len(fingers)
                text = " ".join(f"{key}={sum(number(p.get(key, '0')) for _, p in fingers) / count:.6g}" for key in AREAS)
                out.append(f"{name} {d} {g} {s} {b} {model} {text} w={wf} l={l} m={count} mult={count}")
            inside = False
            out.append(line)
            continue
        if inside and line.startswith("+"):
            raise ValueError(f"a continued line, which the merge would misplace: {line}")
        if not inside or not line[:1] in "Xx":
            out.append(line)
            continue
        name, nodes, model, params = parse(line)
        if model is None:
            out.append(line)
            continue
        if len(nodes) != 4 or "nf" in params or "m" in params or "mult" in params:
            raise ValueError(f"not a single finger: {line}")
        d, g, s, b = nodes
        if d > s:  # one key for either orientation; drain and source swap with their areas
            d, s = s, d
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, d, g, s, b, params["l"], params["w"])
        groups.setdefault(key, []).append((name, params))
    if inside:
        raise ValueError("a .subckt has no .ends")
    return out


def main(source, target):
    lines = open(source).read().splitlines()
    merged = merge(lines)
    before = sum(1 for line in lines if line[:1] in "Xx" and "fet_" in line)
    after = sum(1 for line in merged if line[:1] in "Xx" and " m=" in line)
    with open(target, "w") as handle:
        handle.write(f"* {source} with its fingers merged by tools/merge_fingers.py: {before} fingers in {after} devices\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {source}: {before} fingers in {after} devices")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
