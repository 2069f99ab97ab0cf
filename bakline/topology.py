"""Bench copies of the bakline top level"""
import os
import re

TOP = os.path.join("design", "bakline.sp")
DESIGN = "design"


class TopologyError(Exception):
    pass


def subckt(text, name):
    """Return the pins and body lines of one subcircuit in a netlist's text."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise TopologyError(f"no subcircuit {name}")
    return match.group(1).split(), match.group(2).splitlines()


def block_pins(cell):
    """Pin names of a block, from its own schematic netlist."""
    path = os.path.join(DESIGN, f"{cell}.sp")
    with open(path) as stream:
        pins, _ = subckt(stream.read(), cell)
    return pins


def open_top(name, rewire=None, omit=(), probes=(), expose=()):
    """Write a copy of the top level with some block pins moved to nets of their own.

    rewire maps (instance, pin) to a new net, which becomes an extra pin of the copy. omit drops
    instances. probes lists (instance, pin) pairs that get a 0 V source between the block's pin
    and its net, named v<instance>_<pin>, so the block's current into that pin is saved as
    i(v.xdut.v<instance>_<pin>). expose lists inner nets that become extra pins.
    """
    rewire = dict(rewire or {})
    with open(TOP) as stream:
        pins, body = subckt(stream.read(), "bakline")

    found = set()
    lines = []
    probe_lines = []
    for line in body:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            lines.append(line)
            continue
        instance, nets, cell = fields[0], fields[1:-1], fields[-1]
        if instance in omit:
            found.add(instance)
            continue
        names = block_pins(cell)
        if len(names) != len(nets):
            raise TopologyError(f"{instance} has {len(nets)} nets for the {len(names)} pins "
                                f"of {cell}")
        for index, pin in enumerate(names):
            key = (instance, pin)
            if key in rewire:
                nets[index] = rewire[key]
                found.add(key)
            if key in probes:
                probe = f"{instance}_{pin}".lower()
                probe_lines.append(f"v{probe} {probe} {nets[index]} 0")
                nets[index] = probe
                found.add(("probe",) + key)
        lines.append(" ".join([instance, *nets, cell]))

    missing = [key for key in rewire if key not in found]
    missing += [key for key in probes if ("probe",) + key not in found]
    missing += [instance for instance in omit if instance not in found]
    if missing:
        raise TopologyError(f"not in {TOP}: {missing}")

    inner = set(" ".join(lines).split())
    hidden = [net for net in expose if net not in inner or net in pins]
    if hidden:
        raise TopologyError(f"not inner nets of the top level: {hidden}")
    extra = list(dict.fromkeys(rewire.values())) + list(expose)
    head = [f"* {name}: bench copy of bakline, written by bakline/topology.py from {TOP}",
            f".subckt {name} {' '.join(pins + extra)}"]
    return "\n".join(head + lines + probe_lines + [f".ends {name}", ""])
