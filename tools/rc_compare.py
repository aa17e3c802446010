"""Compare the core extracted with resistance against the capacitance-only extraction."""

import argparse
import os
import re

import numpy as np

SWITCHES = {  # switch: (held plate, input)
    "xswap": ("topap", "vinp"),
    "xswan": ("topan", "vinn"),
    "xswbp": ("topbp", "vinp"),
    "xswbn": ("topbn", "vinn"),
}
SKEW_BOUND_PS = 1.0
RESISTANCE_BOUND_OHM = 2.0


class BadInput(ValueError):
    pass


def figures(log):
    """{corner: {name: value}} from the lines that signoff sim prints for the edges bench."""
    found = {}
    for corner, fields in re.findall(r"^edges (\S+): (.*)$", log, re.M):
        values = {}
        for field in fields.split(", "):
            name, _, value = field.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                continue
        found[corner] = values
    if not found:
        raise BadInput("no edges figures in the log")
    return found


def _on_net(node, net):
    return node == net or node.startswith(net + "__")


def input_resistance(netlist, switch, top, net):
    """Ohms from the port node net to the sampling device's source terminals, tied together."""
    resistors = []
    sources = set()
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Rr" and len(words) >= 4 and _on_net(words[1], net) and _on_net(words[2], net):
            try:
                value = float(words[3])
            except ValueError:
                raise BadInput(f"resistor without a value: {line}") from None
            if value <= 0:
                raise BadInput(f"resistor of {value} ohm: {line}")
            resistors.append((words[1], words[2], value))
        elif words[0][0] in "Xx" and len(words) >= 6 and "nmos" in words[5]:
            drain, gate, source = words[1:4]
            if not gate.startswith(switch + "_g"):
                continue
            for held, driven in ((drain, source), (source, drain)):
                if _on_net(held, top) and _on_net(driven, net):
                    sources.add(driven)
    if not sources:
        raise BadInput(f"no sampling device of {switch} between {top} and {net}")
    if net in sources:
        return 0.0

    # the sources are tied together at 0 V, 1 A goes in at the port
    nodes = {net}
    for a, b, _ in resistors:
        nodes.update((a, b))
    free = sorted(node for node in nodes if node not in sources)
    number = {node: k for k, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    for a, b, value in resistors:
        g = 1.0 / value
        for p, q in ((a, b), (b, a)):
            if p in number:
                matrix[number[p], number[p]] += g
                if q in number:
                    matrix[number[p], number[q]] -= g
    current = np.zeros(len(free))
    current[number[net]] = 1.0
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise BadInput(f"{net} does not reach the sources of {switch} through resistors") from None
    if not np.all(np.isfinite(voltage)) or voltage[number[net]] <= 0:
        raise BadInput(f"{net} does not reach the sources of {switch} through resistors")
    return float(voltage[number[net]])


def mirror(source, target):
    """The layout flipped about x = 0, so that channel B is the mirrored copy."""
    import klayout.db as db

    if not os.path.isfile(source):
        raise BadInput(f"no layout at {source}")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise BadInput(f"{source} holds no drawn shape")
    top.transform(db.Trans(db.Trans.M90))
    layout.write(target)


def compare(c_figures, rc_figures, mirrored_figures, resistances, corners=("typ", "fast")):
    """Lines of the report and the list of bounds missed.

    Magic reduces a mirrored net's resistor network in another order, so the two
    orientations of one layout give slightly different A - B figures. Their mean
    is the figure judged, and the spread between them is printed beside it.
    """
    lines = ["corner  gate A-B (ps): c    rc as drawn  rc mirrored  rc mean  rc mean - c"]
    missed = []
    for corner in corners:
        try:
            c = c_figures[corner]["gate_skew_ps"]
            drawn = rc_figures[corner]["gate_skew_ps"]
            flipped = mirrored_figures[corner]["gate_skew_ps"]
        except KeyError:
            raise BadInput(f"no gate_skew_ps at {corner}") from None
        mean = (drawn + flipped) / 2
        lines.append(f"{corner:<7} {c:15.2f}  {drawn:11.2f}  {flipped:11.2f}  {mean:7.2f}  {mean - c:11.2f}")
        if abs(mean - c) > SKEW_BOUND_PS:
            missed.append(f"{corner}: A - B moves {mean - c:+.2f} ps with resistance")
    lines.append("switch  input  resistance (ohm)")
    for switch in sorted(resistances):
        lines.append(f"{switch}   {SWITCHES[switch][1]}   {resistances[switch]:.2f}")
    for a, b in (("xswap", "xswbp"), ("xswan", "xswbn")):
        difference = resistances[a] - resistances[b]
        if abs(difference) > RESISTANCE_BOUND_OHM:
            missed.append(f"{a} - {b}: {difference:+.2f} ohm")
    return lines, missed


def report(c_log, rc_log, mirrored_log, rc_netlist):
    logs = []
    for path in (c_log, rc_log, mirrored_log):
        with open(path) as file:
            logs.append(figures(file.read()))
    with open(rc_netlist) as file:
        netlist = file.read()
    resistances = {switch: input_resistance(netlist, switch, top, net)
                   for switch, (top, net) in SWITCHES.items()}
    lines, missed = compare(*logs, resistances)
    print("\n".join(lines))
    for line in missed:
        print("missed:", line)
    return 1 if missed else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    flip = commands.add_parser("mirror", help="write the layout flipped about x = 0")
    flip.add_argument("source")
    flip.add_argument("target")
    check = commands.add_parser("report", help="print the figures and judge the bounds")
    for name in ("c_log", "rc_log", "mirrored_log", "rc_netlist"):
        check.add_argument(name)
    arguments = parser.parse_args()
    if arguments.command == "mirror":
        mirror(arguments.source, arguments.target)
    else:
        raise SystemExit(report(arguments.c_log, arguments.rc_log, arguments.mirrored_log, arguments.rc_netlist))
