# ----------------------------------------------------------------------------
# gates_spice.py   Synthesized controller netlist to a kit-cell subcircuit
# ----------------------------------------------------------------------------
"""Writes level_ctrl's gate-level netlist from the stock flow's synthesis as
a SPICE subcircuit of sky130_fd_sc_hd instances, with the ports of
level_ctrl_cosim.

    python3 tools/gates_spice.py NETLIST.v --out cells/level_ctrl_gates.spice
"""

import argparse
import os
import re
import sys

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELL_PREFIX = "sky130_fd_sc_hd__"
SUBCKT = "level_ctrl_gates"
# Ports in the order of level_ctrl_cosim, and the Verilog bit of each
PORTS = (["CLK", "TM", "FLIP", "POR_N"] + [f"CODE{i}" for i in range(7)]
         + ["RR_EN", "RR_WRITE", "DET_CLR", "TM_HOLD", "RR_RESET"])
VERILOG_PORTS = {"clk": "CLK", "tm": "TM", "flip": "FLIP", "por_n": "POR_N", "rr_en": "RR_EN",
                 "rr_write": "RR_WRITE", "det_clr": "DET_CLR", "tm_hold": "TM_HOLD",
                 "rr_reset": "RR_RESET",
                 **{f"code[{i}]": f"CODE{i}" for i in range(7)}}
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cells
# ============================================================================
def kit_cells(text):
    """Port list and transistor count of every kit cell."""
    cells, name = {}, None
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and re.match(r"^[xm]", keyword) and "fet" in line:
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError("no subcircuit in the kit's cell SPICE")
    return cells


# ============================================================================
# Verilog
# ============================================================================
def strip(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENT}\s*(?:\[\d+\])?|\d+'[bh][01])"
INSTANCE = re.compile(rf"^\s*({IDENT})\s*({IDENT})\s*\((.*?)\)\s*;\s*$", re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({NET})?\s*\)")


def net_name(net):
    return re.sub(r"\s+", "", net).lstrip("\\")


def parse_verilog(text):
    """Instances of the one module: (cell, name, {pin: net}) in file order."""
    body = strip(text)
    modules = re.findall(r"\bmodule\s+(\w+)", body)
    if modules != ["level_ctrl"]:
        raise NetlistError(f"expected one module level_ctrl, found {modules}")
    body = body[body.index("module"):]
    if "endmodule" not in body:
        raise NetlistError("the module has no endmodule")
    body = body[:body.index("endmodule")]
    statements = body.split(";")[1:]
    instances = []
    for statement in statements:
        words = statement.split()
        if not words or words[0] in ("input", "output", "wire"):
            continue
        if words[0] == "assign":
            raise NetlistError(f"assign statements are not converted: {statement.strip()}")
        match = INSTANCE.match(statement + ";")
        if not match:
            raise NetlistError(f"unread statement: {statement.strip()[:80]}")
        cell, name, connections = match.groups()
        pins = {}
        consumed = CONNECTION.sub("", connections).replace(",", "").strip()
        if consumed:
            raise NetlistError(f"unread connection in {name.strip()}: {consumed[:60]}")
        for pin, net in CONNECTION.findall(connections):
            if pin in pins:
                raise NetlistError(f"{name.strip()} connects {pin} twice")
            pins[pin] = net_name(net) if net else None
        instances.append((cell.strip(), net_name(name), pins))
    if not instances:
        raise NetlistError("the module has no instances")
    return instances


# ============================================================================
# SPICE
# ============================================================================
def spice_node(net, internal):
    if net in VERILOG_PORTS:
        return VERILOG_PORTS[net]
    if net in CONSTANTS:
        return CONSTANTS[net]
    node = internal.get(net)
    if node is None:
        node = "n" + re.sub(r"[^\w]", "_", net).strip("_")
        if node in internal.values():
            raise NetlistError(f"two nets map to {node}")
        internal[net] = node
    return node


def subcircuit(instances, cells):
    """Lines of the subcircuit, and its transistor count."""
    internal, lines, devices, used = {}, [], 0, set()
    for number, (cell, name, pins) in enumerate(instances):
        if not cell.startswith(CELL_PREFIX) or cell not in cells:
            raise NetlistError(f"{name}: {cell} is not a kit cell")
        ports = cells[cell]["ports"]
        signals = [p for p in ports if p not in SUPPLIES]
        unknown = set(pins) - set(signals)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif pins.get(port) is None:
                # An output left open by synthesis gets a node of its own.
                nodes.append(f"open_{number}_{port}")
            else:
                nodes.append(spice_node(pins[port], internal))
                used.add(nodes[-1])
        instance = "X" + re.sub(r"[^\w]", "_", name).strip("_")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        devices += cells[cell]["devices"]
    missing = [p for p in PORTS if p not in used]
    if missing:
        raise NetlistError("ports not connected: " + ", ".join(missing))
    return lines, devices


def write(lines, devices, cell_count, source):
    banner = "* " + "-" * 76
    header = [banner,
              f"* level_ctrl_gates.spice   Level-search controller on kit cells",
              banner,
              "",
              "* Generated by tools/gates_spice.py (make gates) from the stock flow's",
              f"* synthesis of rtl/level_ctrl.sv ({source}). Do not edit.",
              f"* {cell_count} cells, {devices} transistors. Supplies: VPWR and VPB on VDD,",
              "* VGND and VNB on VSS.",
              "",
              f".subckt {SUBCKT} {' '.join(PORTS[:8])}",
              f"+ {' '.join(PORTS[8:])} VDD VSS"]
    return "\n".join(header + lines + [f".ends {SUBCKT}", ""])


def convert(verilog_text, kit_text, source):
    cells = kit_cells(kit_text)
    instances = parse_verilog(verilog_text)
    lines, devices = subcircuit(instances, cells)
    return write(lines, devices, len(instances), source), devices


def device_count(spice_text):
    """Transistor count that the generated file states."""
    match = re.search(r"^\* (\d+) cells, (\d+) transistors", spice_text, re.M)
    if not match:
        raise NetlistError("the controller netlist states no transistor count")
    return int(match.group(2))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist) as f:
            verilog = f.read()
        with open(KIT_SPICE) as f:
            kit = f.read()
        text, _ = convert(verilog, kit, os.path.basename(args.netlist))
    except (OSError, NetlistError) as error:
        sys.exit(f"gates_spice: {error}")
    with open(args.out, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
