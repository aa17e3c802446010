"""Names of the sampling core's inner nets in the netlist that signoff hands a command bench."""

import re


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
