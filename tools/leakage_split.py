# ----------------------------------------------------------------------------
# leakage_split.py   Standby current of the macro by block and device
# ----------------------------------------------------------------------------
"""Reruns a leakage bench deck with a supply of its own for every block of
sram16x16, and prints each block's current and the leakage of its devices.

    python3 tools/leakage_split.py build/leak/spec/leakage/ff --out build/leak_split
"""

import argparse
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro  # noqa: E402
import netlist  # noqa: E402

# A device counts as off and leaking when it has at least this across it.
OFF_VDS = 0.3
PARAMETERS = ("id", "vds", "w", "l")
MACRO_INSTANCE = re.compile(r"^(XMACRO [^\n]*\n\+[^\n]* vdd 0) sram16x16$", re.M)
MACRO_INCLUDE = re.compile(r"^\.include (\S*/cells/sram16x16\.spice)$", re.M)


class SplitError(Exception):
    pass


# ============================================================================
# Split-supply netlist
# ============================================================================
def split_macro(text):
    """sram16x16 with its VDD and VSS pins kept for the bench's own parts and
    a pair of supply pins added for every block instance. Returns the text
    and {instance: subcircuit}."""
    lines, blocks = [], {}
    for line in netlist.logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head.startswith("x"):
            if tokens[-3:-1] != ["VDD", "VSS"]:
                raise SplitError(f"{tokens[0]} does not end in VDD VSS and a subcircuit")
            name = head[1:]
            blocks[name] = tokens[-1].lower()
            tokens[-3:-1] = [f"VDD_{name}", f"VSS_{name}"]
        lines.append(" ".join(tokens))
    if not blocks:
        raise SplitError("no block instances in the macro")
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt sram16x16 ")]
    if len(header) != 1:
        raise SplitError("no single .subckt sram16x16 line")
    pins = " ".join(f"VDD_{b} VSS_{b}" for b in blocks)
    lines[header[0]] = lines[header[0]].replace("sram16x16", "sram16x16_split", 1) + " " + pins
    lines = [".ends sram16x16_split" if line.lower().startswith(".ends") else line for line in lines]
    return "\n".join(lines) + "\n", blocks


def split_deck(deck, split_path, blocks, fets):
    """The bench deck on the split macro, with one source per block supply,
    a measure of each over the bench's window, and every MOSFET printed."""
    include = MACRO_INCLUDE.search(deck)
    window = re.search(r"^meas tran i_vdd avg i\(vdd\) (from=\S+ to=\S+)$", deck, re.M)
    macro_line = MACRO_INSTANCE.search(deck)
    if not (include and window and macro_line):
        raise SplitError("the deck is not a leakage bench deck")
    supplies = [f"{kind}_{b}" for b in blocks for kind in ("vdd", "vss")]
    sources = [f"V{s} {s} 0 {'{vdd}' if s.startswith('vdd') else '0'}" for s in supplies]
    measures = [f"meas tran i_{s} avg i(v{s}) {window.group(1)}" for s in supplies]
    prints = [f"print " + " ".join(f"@{f.device}[{p}]" for p in PARAMETERS) for f in fets]
    deck = deck.replace(include.group(0), f".include {split_path}")
    deck = deck.replace(macro_line.group(0), f"{macro_line.group(1)} {' '.join(supplies)} sram16x16_split\n"
                        + "\n".join(sources))
    deck = re.sub(r"^save (.*)$", lambda m: f"save {m.group(1)} " + " ".join(f"i(v{s})" for s in supplies),
                  deck, flags=re.M)
    return deck.replace(window.group(0), "\n".join([window.group(0)] + measures + prints))


# ============================================================================
# Results
# ============================================================================
def block_currents(log, blocks):
    """Current drawn from each block's VDD and sunk into its VSS, in amperes.
    ngspice reads a drawn current as negative on the source."""
    names = [f"i_{kind}_{b}" for b in blocks for kind in ("vdd", "vss")]
    values = macro.measured(log, names)
    return {b: (-values[f"i_vdd_{b}"], values[f"i_vss_{b}"]) for b in blocks}


def device_values(log, fets):
    values = defaultdict(dict)
    for line in log.splitlines():
        match = re.match(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)", line.strip())
        if match:
            try:
                values[match.group(1).lower()][match.group(2)] = float(match.group(3))
            except ValueError:
                raise SplitError(f"unreadable value: {line.strip()}") from None
    for fet in fets:
        if set(values[fet.device.lower()]) != set(PARAMETERS):
            raise SplitError(f"{fet.device} was not printed in full")
    return values


def device_groups(fets, values, blocks):
    """Leakage summed over devices of the same block, kind and size that are
    off with VDD across them, largest first: (block, kind, W, L, count, total)."""
    groups = defaultdict(lambda: [0, 0.0])
    for fet in fets:
        value = values[fet.device.lower()]
        parts = fet.path.split(".")
        block = blocks.get(parts[1][1:], parts[1]) if len(parts) > 2 else "bench"
        if abs(value["vds"]) < OFF_VDS:
            continue
        key = (block, fet.kind, round(value["w"] * 1e6, 2), round(value["l"] * 1e6, 2))
        groups[key][0] += 1
        groups[key][1] += abs(value["id"])
    rows = [(*key, count, total) for key, (count, total) in groups.items()]
    return sorted(rows, key=lambda row: -row[-1])


# ============================================================================
# Run
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a leakage bench run, holding leakage.sp and header.spice")
    parser.add_argument("--out", default="build/leakage_split", help="folder for the split deck and its log")
    parser.add_argument("--top", type=int, default=25, help="device groups to print")
    args = parser.parse_args(argv)

    deck_path = os.path.join(args.run, "leakage.sp")
    if not os.path.exists(deck_path):
        raise SplitError(f"{deck_path} is missing: run the leakage bench first")
    deck = open(deck_path).read()
    include = MACRO_INCLUDE.search(deck)
    if not include:
        raise SplitError("the deck does not include cells/sram16x16.spice")
    split_text, blocks = split_macro(open(include.group(1)).read())

    os.makedirs(args.out, exist_ok=True)
    split_path = os.path.abspath(os.path.join(args.out, "sram16x16_split.spice"))
    with open(split_path, "w") as f:
        f.write(split_text)
    files = [m for m in re.findall(r"^\.include (\S+)$", deck, re.M)
             if "libs.tech" not in m and not m.endswith("header.spice")]
    files = [split_path if m == include.group(1) else m for m in files]
    top = MACRO_INSTANCE.search(deck)
    if not top:
        raise SplitError("no XMACRO line in the deck")
    pins = " ".join(f"{kind}_{b}" for b in blocks for kind in ("vdd", "vss"))
    fets = netlist.flatten(netlist.read_subckts("\n".join(open(f).read() for f in files)),
                           [f"{top.group(1)} {pins} sram16x16_split".replace("\n+", "").split()])

    text = split_deck(deck, split_path, blocks, fets)
    macro.spiceinit(args.out)
    path = os.path.join(args.out, "leakage_split.sp")
    with open(path, "w") as f:
        f.write(text)
    log = macro.run_deck(os.path.abspath(args.out), os.path.abspath(path))

    currents = block_currents(log, blocks)
    values = device_values(log, fets)
    print(f"{'block':14s} {'instance':10s} {'VDD (uA)':>10s} {'VSS (uA)':>10s}")
    for name, cell in blocks.items():
        drawn, sunk = currents[name]
        print(f"{cell:14s} {name:10s} {1e6 * drawn:10.4f} {1e6 * sunk:10.4f}")
    print(f"{'macro':14s} {'':10s} {1e6 * sum(c[0] for c in currents.values()):10.4f}")
    print(f"{'bench on VDD':14s} {'':10s} {1e6 * macro.supply_current(log):10.4f}")
    print()
    print(f"{'block':14s} {'kind':5s} {'W/L (um)':>11s} {'count':>5s} {'each (nA)':>10s} {'total (nA)':>11s}")
    for block, kind, w, l, count, total in device_groups(fets, values, blocks)[:args.top]:
        print(f"{block:14s} {kind:5s} {f'{w:.2f}/{l:.2f}':>11s} {count:5d} {1e9 * total / count:10.3f} {1e9 * total:11.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SplitError, macro.BenchError, netlist.NetlistError) as error:
        sys.exit(f"leakage_split: {error}")
