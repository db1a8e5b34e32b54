# ----------------------------------------------------------------------------
# netlist.py   Flat view of a SPICE netlist's MOSFETs
# ----------------------------------------------------------------------------
"""Reads subcircuits and instances and flattens them down to kit MOSFETs."""

import re
from dataclasses import dataclass

KIT_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
# Kit cells and passives, which hold no MOSFET of interest
OPAQUE = ("sky130_fd_sc_hd__", "sky130_fd_pr__res_", "sky130_fd_pr__cap_")


class NetlistError(Exception):
    pass


@dataclass
class Fet:
    path: str      # instance path, e.g. xmacro.xarr.xr3.xc5.xpd0
    model: str     # kit subcircuit name
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def kind(self):
        return "nfet" if "nfet" in self.model else "pfet"

    @property
    def device(self):
        """ngspice name of the MOSFET inside the kit's subcircuit."""
        return f"m.{self.path}.m{self.model}"


def logical_lines(text):
    """Joins continuation lines and drops comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_nodes(tokens):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    words = [t for t in tokens[1:] if "=" not in t]
    if len(words) < 2:
        raise NetlistError(f"instance without nodes: {' '.join(tokens)}")
    return words[:-1], words[-1]


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
            current = (tokens[1].lower(), [p.lower() for p in ports], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and head.startswith("x"):
            current[2].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subckts


def flatten(subckts, top_lines, opaque=OPAQUE):
    """Kit MOSFETs under the top-level X lines, with their nets' full names."""
    fets = []

    def walk(tokens, prefix, netmap):
        name = tokens[0].lower()
        nodes, cell = instance_nodes(tokens)
        nodes = [netmap.get(n.lower(), f"{prefix}{n.lower()}") for n in nodes]
        cell = cell.lower()
        path = f"{prefix}{name}"
        if cell in KIT_FETS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a kit MOSFET needs four nodes")
            fets.append(Fet(path, cell, *nodes))
            return
        if cell.startswith(opaque):
            return
        if cell not in subckts:
            raise NetlistError(f"{path}: unknown subcircuit {cell}")
        ports, body = subckts[cell]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        inner = dict(zip(ports, nodes))
        inner.update({g: g for g in ("0", "gnd")})
        for child in body:
            walk(child, f"{path}.", inner)

    for tokens in top_lines:
        walk(tokens, "", {})
    return fets
