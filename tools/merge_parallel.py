#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each, with m = their count.

Magic writes each drawn finger as its own MOS. Fingers of one device share gate, bulk, model, w
and l, and their drain and source nets as a pair (a finger's drain is its neighbour's source, so
the pair is compared unordered). One instance with m = N, w and l of a finger, and drain and
source areas and perimeters averaged over the fingers, each taken on the merged device's own
drain or source side, carries the same junctions: the kit's PSP subcircuit multiplies every
current, charge and junction by m. Its mismatch draw scales delvto and factuo by 1/sqrt(m w l),
as N separate fingers add up to, but draws one width offset for all N fingers, which is the more
pessimistic. Every other line is copied as it is.

The second form also writes the wells view: the merged netlist with the isolbox lines of the
schematic added back, on the extracted nets of each instance that holds them. signoff has no device
kind for the isolbox, so extraction leaves the wells' junctions out, and they load the switches'
bootstrap and pull-down nodes by about as much as their whole wiring.

    merge_parallel.py EXTRACTED.spice MERGED.spice
    merge_parallel.py EXTRACTED.spice MERGED.spice --wells SCHEMATIC.sp WELLS.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GEOMETRY = ("ad", "pd", "as", "ps")
KNOWN = {"w", "l", "m", "pre_layout", *GEOMETRY}


class NetlistError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not found:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def read_mos(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"a MOS line holds {field!r}, which is no parameter: {line}")
        key, value = field.split("=", 1)
        if key.lower() not in KNOWN:
            raise NetlistError(f"a MOS line has the parameter {key}, which the merge would drop: {line}")
        params[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"a MOS line has no {key}: {line}")
    if params.get("m", "1") != "1":
        raise NetlistError(f"a MOS line is already multiplied: {line}")
    return fields[0], *fields[1:5], fields[5], params


def merge(text):
    """The netlist with parallel fingers merged, and (devices read, devices written)."""
    out, groups = [], {}
    read = 0
    for line in logical_lines(text):
        mos = read_mos(line)
        if mos is None:
            out.append(line)
            continue
        read += 1
        name, d, g, s, b, model, params = mos
        first, second = sorted((d, s))
        key = (model, g, b, first, second, params["w"], params["l"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, d == first, params))
    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        model, g, b, d, s, w, l, pre_layout = item
        fingers = groups[item]
        count = len(fingers)
        mean = {}
        for key in GEOMETRY:
            # a finger written source first has its drain values on the merged source side
            total = 0.0
            for _, same_side, params in fingers:
                own = key if same_side else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                total += number(params[own])
            mean[key] = total / count
        extra = f" pre_layout={pre_layout}" if pre_layout is not None else ""
        written.append(
            f"{fingers[0][0]} {d} {g} {s} {b} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
            f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={w} l={l} m={count}{extra}")
    return "\n".join(written) + "\n", read, len(groups)


# WELLS VIEW
def subcircuits(path):
    """{name: (ports, body lines)} of a schematic and every file it includes, by file name."""
    path = Path(path)
    found = {}
    current = None
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".include":
            found.update(subcircuits(path.parent / fields[1].strip("'\"")))
        elif word == ".subckt":
            current = fields[1]
            found[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line.split("$")[0].strip())
    return found


def well_lines(schematic, top):
    """The isolbox lines of every instance in the top cell, on the extracted nets: an instance's
    own node n of instance xi becomes xi_n, as Magic names it, and a port its connection."""
    cells = subcircuits(schematic)
    if top not in cells:
        raise NetlistError(f"{schematic} has no subcircuit {top}")
    lines = []
    for line in cells[top][1]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        instance, cell = fields[0], fields[-1]
        if cell not in cells:
            continue
        ports, body = cells[cell]
        nets = dict(zip(ports, fields[1:-1]))
        for inner in body:
            parts = inner.split()
            if "isolbox" not in (part.lower() for part in parts):
                continue
            if len(parts) < 5 or parts[4].lower() != "isolbox" or [p for p in parts[5:] if "=" not in p]:
                raise NetlistError(f"cannot read the isolbox line {inner!r}")
            mapped = [nets.get(node, f"{instance}_{node}") for node in parts[1:4]]
            lines.append(" ".join([f"{parts[0]}_{instance}", *mapped, "isolbox", *parts[5:]]))
    if not lines:
        raise NetlistError(f"{top} in {schematic} holds no isolbox")
    return lines


def add_wells(merged, lines, top):
    """The merged netlist with the well lines before the top cell's .ends, each of whose nets must
    be a net of the extracted netlist, and the top cell renamed TOP_wells, so that a bench names
    the view it holds."""
    known = set()
    for line in merged.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXcCrR":
            known.update(f for f in fields[1:] if "=" not in f)
        elif fields and fields[0].lower() == ".subckt":
            known.update(fields[2:])
    for line in lines:
        missing = [net for net in line.split()[1:4] if net not in known]
        if missing:
            raise NetlistError(f"the extracted netlist has no net {', '.join(missing)} for {line.split()[0]}")
    end = f".ends {top}"
    if merged.count(end) != 1:
        raise NetlistError(f"the merged netlist has no single '{end}'")
    block = "* ISOLATED WELLS, from the schematic\n" + "\n".join(lines) + "\n"
    view = merged.replace(end, block + f".ends {top}_wells")
    return re.sub(rf"^\.subckt {re.escape(top)}\b", f".subckt {top}_wells", view, count=1,
                  flags=re.MULTILINE | re.IGNORECASE)


def main(argv):
    if len(argv) not in (3, 6) or (len(argv) == 6 and argv[3] != "--wells"):
        sys.exit(__doc__)
    with open(argv[1]) as source:
        text = source.read()
    try:
        merged, read, written = merge(text)
        if len(argv) == 6:
            top = next(line.split()[1] for line in merged.splitlines() if line.lower().startswith(".subckt"))
            wells = add_wells(merged, well_lines(argv[4], top), top)
    except (NetlistError, OSError, StopIteration) as problem:
        sys.exit(f"merge_parallel: {problem or 'no subcircuit in the extracted netlist'}")
    if read == 0:
        sys.exit(f"merge_parallel: {argv[1]} holds no MOS")
    head = f"* written by tools/merge_parallel.py from {argv[1]}: {read} fingers as {written} devices\n"
    with open(argv[2], "w") as target:
        target.write(head)
        target.write(merged)
    print(f"merge_parallel: {read} fingers as {written} devices")
    if len(argv) == 6:
        with open(argv[5], "w") as target:
            target.write(head.rstrip() + f", with the wells of {argv[4]}\n")
            target.write(wells)
        print(f"merge_parallel: {wells.count(' isolbox ')} wells added back in {argv[5]}")


if __name__ == "__main__":
    main(sys.argv)
