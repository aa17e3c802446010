"""The sampling core's devices and wiring on a held top plate, as a load for benches without the core."""

import re

from core_nets import MissingNet


def _core_body(netlist_text):
    found = re.search(r"(?ims)^\.subckt\s+sampling_core\b.*?$(.*?)^\.ends", netlist_text)
    if not found:
        raise MissingNet("the netlist holds no sampling_core subcircuit")
    return found.group(1).splitlines()


def top_plate_load(netlist_text, port, name):
    """Subcircuit `name` (top gate input) with every MOS and capacitor of the extracted core on port.

    The switch from the same side's input keeps its gate on `gate`; every other far net is taken as
    it stands in hold: the inputs on `input`, gates, wells and supplies on ground."""
    side_input = "vinp" if port.endswith("p") else "vinn"
    devices, capacitors, gates = [], [], set()
    for line in _core_body(netlist_text):
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and re.search(r"_(nmos|pmos)$", fields[5]):
            drain, gate, source = fields[1:4]
            if port in (drain, source):
                devices.append(fields)
                if side_input in (drain, source):
                    gates.add(gate)
        elif len(fields) == 4 and fields[0][0] in "cC" and port in fields[1:3]:
            capacitors.append(fields)
    if not gates:
        raise MissingNet(f"no switch of sampling_core joins {port} to {side_input}; the core must be the extracted one")

    def net(name_in_core):
        if name_in_core == port:
            return "top"
        if name_in_core in gates:
            return "gate"
        if name_in_core in ("vinp", "vinn"):
            return "input"
        return "0"

    lines = [f".subckt {name} top gate input"]
    for fields in devices:
        lines.append(" ".join([fields[0]] + [net(n) for n in fields[1:5]] + fields[5:]))
    for fields in capacitors:
        lines.append(" ".join([fields[0], net(fields[1]), net(fields[2]), fields[3]]))
    lines.append(f".ends {name}")
    return "\n".join(lines)
