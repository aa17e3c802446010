"""Names of the sampling core's inner nets in the netlist that signoff hands a command bench."""

import re
from pathlib import Path


class MissingNet(Exception):
    pass


def core_net(netlist_text, instance, net, core="sampling_core"):
    """instance.net on the schematic, instance_net once the drawn core is extracted flat."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(core)}\s(.*?)^\.ends", netlist_text)
    if not found:
        raise MissingNet(f"the netlist holds no {core} subcircuit")
    body = found.group(1)
    flat = f"{instance}_{net}"
    if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", body):
        return flat
    if re.search(rf"(?im)^{re.escape(instance)}\s", body):
        return f"{instance}.{net}"
    raise MissingNet(f"{core} has neither the net {flat} nor the instance {instance}")


def read_netlist(path):
    """The netlist's text with every .include inlined, as signoff includes a cell given by its own
    netlist file rather than copying it."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"(?i)\s*\.include\s+[\"']?([^\"'\s]+)", line)
        if found:
            included = Path(found.group(1))
            lines.append(read_netlist(included if included.is_absolute() else path.parent / included))
        else:
            lines.append(line)
    return "\n".join(lines)
