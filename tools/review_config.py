#!/usr/bin/env python3
"""Write the configurations of the review runs under build/review/: the loop bench with Rg
cut into N segments (schematic), and extra crossings of the corners (the drawn core
extracted, as sign-off simulates it). Each folder gets a copy of the cells, with
picxo_colpitts retyped where the run changes it."""

import argparse
import pathlib
import re
import shutil

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["picxo_colpitts", "picxo_bias_loop", "picxo_mirror", "picxo_detector", "picxo_slicer"]
RG_TOTAL_UM = 1470.0
LINE_FF_PER_UM = 0.15

CORNERS = {
    "tt": ("tt", 1.8, 27, None, None),
    "ss_cold": ("ss", 1.6, -40, "high", "high"),
    "ff_hot": ("ff", 1.95, 85, "low", "low"),
    "ff_hot_hicap": ("ff", 1.95, 85, "low", "high"),
    "ss_cold_locap": ("ss", 1.6, -40, "high", "low"),
    "tt_cold_locap": ("tt", 1.8, -40, "high", "low"),
    "ff_hot_lowvdd": ("ff", 1.6, 85, "low", "low"),
    "ff_hot_high_passives": ("ff", 1.95, 85, "high", "high"),
    "ff_hot_lowvdd_high_passives": ("ff", 1.6, 85, "high", "high"),
    "ss_hot_lowvdd_high_passives": ("ss", 1.6, 85, "high", "high"),
}


def segmented_rg(text, segments):
    # Rg as `segments` equal res_xhigh_po pieces of the same total length, each
    # node carrying its share of the line capacitance
    lines = text.split("\n")
    kept = [line for line in lines if not re.match(r"xrg\d+ |crg\d+ ", line)]
    at = next(index for index, line in enumerate(kept) if line.startswith("* Rg:"))
    length = RG_TOTAL_UM / segments
    nodes = ["vctl"] + [f"rg{index}" for index in range(1, segments)] + ["xg"]
    block = [f"xrg{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_xhigh_po w=0.35 l={length:.4g}"
             for index in range(segments)]
    block += [f"crg{index} rg{index} vss {length * LINE_FF_PER_UM:.4g}f" for index in range(1, segments)]
    # the start-up diodes keep their share of the line, four fifths from vctl
    tap = max(1, round(0.8 * segments))
    node = f"rg{tap}" if tap < segments else "xg"
    kept = [re.sub(r"\brg8\b", node, line) if line.startswith("xns") else line for line in kept]
    return "\n".join(kept[:at + 1] + block + kept[at + 1:])


def corner_text(names):
    out = []
    for name in names:
        process, vdd, temp, res, cap = CORNERS[name]
        out += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if res:
            out += [f'res = "{res}"', f'cap = "{cap}"']
        out.append("")
    return "\n".join(out)


def write(folder, corners, benches, segments=None, extracted=False):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        if cell == "picxo_colpitts" and segments is not None:
            text = segmented_rg(text, segments)
        (folder / f"{cell}.spice").write_text(text)
    for level in ("picxo_core", "picxo_top"):
        shutil.copy(ROOT / "cells" / f"{level}.spice", folder / f"{level}.spice")
    config = [
        'kind = "models"', 'kit = "sky130"', "[models]",
        'no_liberty = "review run outside sign-off"', "", corner_text(corners),
        "[library]", f"cells = {CELLS!r}".replace("'", '"'), f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"', "",
    ]
    # the drawn core as sign-off simulates it (make pex)
    for cell in ("picxo_colpitts", "picxo_bias_loop") if extracted else ():
        config += ["[[cell]]", f'name = "{cell}"', f'layout = "build/gds/{cell}.gds"',
                   f'extracted = "build/pex/{cell}.spice"', ""]
    config += [
        "[spice]", 'options = "reltol=1e-4"', "",
    ]
    for name, extra in benches:
        config += ["[[bench]]", f'name = "{name}"', f'deck = "benches/{name}.sp"'] + extra + [""]
    (folder / "review.toml").write_text("\n".join(config))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["segments", "crossings"])
    parser.add_argument("--segments", type=int)
    args = parser.parse_args()
    if args.kind == "segments":
        write(ROOT / "build" / "review" / f"rg{args.segments}", ["tt", "ss_cold"], [("loop", [])], args.segments)
    else:
        write(ROOT / "build" / "review" / "crossings", list(CORNERS),
              [("rneg", []), ("kick", []), ("loop", []), ("polynoise", [])], extracted=True)


if __name__ == "__main__":
    main()
