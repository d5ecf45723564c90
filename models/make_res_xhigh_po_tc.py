#!/usr/bin/env python3
# res_xhigh_po model with the card's temperature coefficients

import argparse
import hashlib
import os
import re
import sys

KIT = "sky130A/libs.tech/combined"
RESISTORS = KIT + "/continuous/models_resistors.spice"
WRAPPERS = KIT + "/rescap/sky130_fd_pr__model__res.model.spice"
CORE = "sky130_fd_pr__res_xhigh_po"
PROJECT_CORE = "res_xhigh_po_tc"
BODY = "rbody"
BODY_CARD = "resbody"
OUT = "models/res_xhigh_po_tc.spice"


def fail(message):
    print(f"make_res_xhigh_po_tc: {message}", file=sys.stderr)
    sys.exit(1)


def read_kit(root, relative):
    path = os.path.join(root, relative)
    try:
        with open(path, "rb") as kit_file:
            data = kit_file.read()
    except OSError as err:
        fail(f"cannot read the kit file {path}: {err}")
    return data.decode("utf-8", errors="strict"), hashlib.sha256(data).hexdigest()


def words(line):
    return line.split(";")[0].split()


def subcircuits(lines):
    """Every .subckt block as (name, first line index, last line index)."""
    blocks = []
    start = None
    for index, line in enumerate(lines):
        head = words(line)
        if not head:
            continue
        keyword = head[0].lower()
        if keyword == ".subckt" and len(head) > 1:
            if start is not None:
                fail(f"line {index + 1}: .subckt {head[1]} opens inside {lines[start].split()[1]}")
            start = index
        elif keyword == ".ends" and start is not None:
            blocks.append((lines[start].split()[1], start, index))
            start = None
    return blocks


def card_value(card, name):
    match = re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", card)
    if not match:
        fail(f"the card '{card.strip()}' gives no {name}")
    return match.group(1).strip("{}").strip()


def core_block(text):
    lines = text.splitlines()
    found = [block for block in subcircuits(lines) if block[0] == CORE]
    if len(found) != 1:
        fail(f"{RESISTORS} holds {len(found)} definitions of {CORE}, and exactly one is expected")
    _, first, last = found[0]
    block = lines[first:last + 1]

    # Read the body card's coefficients
    cards = [line for line in block if words(line)[:3] == [".model", BODY_CARD, "r"]]
    if len(cards) != 1:
        fail(f"{CORE} holds {len(cards)} cards '.model {BODY_CARD} r', and exactly one is expected")
    tc1 = card_value(cards[0], "tc1")
    tc2 = card_value(cards[0], "tc2")
    tnom = card_value(cards[0], "tnom")

    # Apply them to the body expression
    bodies = [index for index, line in enumerate(block) if words(line)[:1] == [BODY]]
    if len(bodies) != 1:
        fail(f"{CORE} holds {len(bodies)} elements named {BODY}, and exactly one is expected")
    body = block[bodies[0]]
    opening = re.search(rf"\b{BODY_CARD}\s+r\s*=\s*\{{", body)
    if not opening:
        fail(f"the element '{body.strip()}' has no expression 'r = {{...' after its card {BODY_CARD}")
    delta = f"(temper-{tnom})"
    factor = f"(1+({tc1})*{delta}+({tc2})*{delta}**2)*"
    block[bodies[0]] = body[:opening.end()] + factor + body[opening.end():]

    # Rename the subcircuit
    block[0] = block[0].replace(CORE, PROJECT_CORE, 1)
    block[-1] = block[-1].replace(CORE, PROJECT_CORE, 1)
    return block, (tc1, tc2, tnom)


def wrapper_blocks(text):
    lines = text.splitlines()
    blocks = []
    for name, first, last in subcircuits(lines):
        block = lines[first:last + 1]
        calls = [index for index, line in enumerate(block) if words(line)[:1] and words(line)[0].lower().startswith("x")]
        cores = [index for index in calls if CORE in words(block[index])]
        if not cores:
            continue
        if len(calls) != 1:
            fail(f"{name} holds {len(calls)} instances, and a wrapper of {CORE} is expected to hold one")
        block[cores[0]] = re.sub(rf"(?<=\s){CORE}(?=\s|$)", PROJECT_CORE, block[cores[0]], count=1)
        blocks.append((name, block))
    if not blocks:
        fail(f"{WRAPPERS} holds no wrapper of {CORE}")
    return blocks


def main():
    parser = argparse.ArgumentParser(description="Write the project's res_xhigh_po model from the kit's.")
    parser.add_argument("--out", default=OUT, help=f"file to write (default {OUT})")
    options = parser.parse_args()

    root = os.environ.get("PDK_ROOT", "")
    if not root:
        fail(f"PDK_ROOT is not set, and the kit files are read from $PDK_ROOT/{KIT}")

    # Read the kit
    resistors, resistors_hash = read_kit(root, RESISTORS)
    wrappers, wrappers_hash = read_kit(root, WRAPPERS)
    print(f"make_res_xhigh_po_tc: reading $PDK_ROOT/{RESISTORS}")
    core, (tc1, tc2, tnom) = core_block(resistors)
    print(f"make_res_xhigh_po_tc: {BODY} of {CORE} gets tc1 = {tc1}, tc2 = {tc2}, tnom = {tnom}")
    print(f"make_res_xhigh_po_tc: reading $PDK_ROOT/{WRAPPERS}")
    wrapped = wrapper_blocks(wrappers)
    print(f"make_res_xhigh_po_tc: wrappers {', '.join(name for name, _ in wrapped)}")

    # Header
    out = [
        "* res_xhigh_po with the card's temperature coefficients",
        "* Generated by models/make_res_xhigh_po_tc.py from the kit files below; do not edit.",
        f"*   $PDK_ROOT/{RESISTORS} (sha256 {resistors_hash})",
        f"*   $PDK_ROOT/{WRAPPERS} (sha256 {wrappers_hash})",
        "*",
        "* Include this file ahead of the kit library. ngspice 45 turns the voltage-dependent",
        f"* {BODY} of {CORE} into a behavioural element that ignores the card {BODY_CARD},",
        f"* so here its expression is multiplied by 1 + tc1*dT + tc2*dT^2, dT = temper - {tnom},",
        "* with the card's tc1 and tc2. The head resistors keep their card.",
        f"* The copy of {CORE} is named {PROJECT_CORE}, because ngspice 45 stops",
        "* on a second definition of a subcircuit that holds .param lines. The kit's wrappers",
        "* are defined again here, pointing at the copy, and ngspice keeps their first definition.",
        "",
        f"* Copy of {CORE}",
    ]
    out.extend(core)
    for name, block in wrapped:
        out.append("")
        out.append(f"* Copy of {name}")
        out.extend(block)
    text = "\n".join(out) + "\n"

    # Write through a temporary file
    folder = os.path.dirname(options.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    temporary = options.out + ".tmp"
    with open(temporary, "w", encoding="utf-8") as target:
        target.write(text)
    os.replace(temporary, options.out)
    print(f"make_res_xhigh_po_tc: wrote {options.out}")


if __name__ == "__main__":
    main()
