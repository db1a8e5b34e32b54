# ----------------------------------------------------------------------------
# age.py   Bias-temperature aging of a cell's holding devices
# ----------------------------------------------------------------------------
"""Writes ngspice control lines that add an aging shift to holding devices.

Each storage node is named with the value that its cell holds. The holding
devices are found by their nets, so the same call serves a schematic and an
extracted netlist. The shift is added to the delvto that the corner and the
mismatch draw already gave the device, never written over it.
"""

import argparse
import sys

sys.path.insert(0, __import__("os").path.dirname(__file__))
from netlist import NetlistError, flatten, logical_lines, read_subckts  # noqa: E402


def holding_devices(fets, node, value):
    """The pull-down and pull-up that hold `node` at `value` (0 or 1)."""
    node = node.lower()

    def touches(fet, net):
        return net in (fet.drain, fet.source)

    partners = {f.gate for f in fets if f.kind == "nfet" and touches(f, node)}
    partner = [p for p in partners
               if any(f.kind == "nfet" and f.gate == node and touches(f, p) for f in fets)]
    if len(partner) != 1:
        raise NetlistError(f"{node}: no single cross-coupled partner (found {partner})")
    other = partner[0]

    low, high = (node, other) if value == 0 else (other, node)
    pull_down = [f for f in fets if f.kind == "nfet" and touches(f, low) and f.gate == high]
    pull_up = [f for f in fets if f.kind == "pfet" and touches(f, high) and f.gate == low]
    if len(pull_down) != 1 or len(pull_up) != 1:
        raise NetlistError(f"{node}: {len(pull_down)} pull-downs and {len(pull_up)} pull-ups hold it")
    return pull_down[0], pull_up[0]


def alter_lines(fets, holds, dvt_name="dvt_age", prefix="agebase"):
    """Control lines: read each delvto once, then add the shift to it.

    The reads are kept apart from the alters so that a bench can repeat the
    alters after a reset, or with another shift, from the same base values.
    Calls whose lines go into one session need prefixes of their own.
    """
    reads, alters = [], []
    for index, (node, value) in enumerate(holds):
        for fet in holding_devices(fets, node, value):
            base = f"{prefix}{len(reads)}"
            sign = "+" if fet.kind == "nfet" else "-"
            reads.append(f"let {base} = @{fet.device}[delvto]")
            alters.append(f"alter @{fet.device}[delvto] = {base} {sign} {dvt_name}")
    return reads, alters


def load(files, top_text):
    text = "\n".join(open(f).read() for f in files)
    subckts = read_subckts(text)
    top = [line.split() for line in logical_lines(top_text)
           if line.lower().startswith("x")]
    return flatten(subckts, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="deck whose top-level X lines are flattened")
    parser.add_argument("netlists", nargs="+", help="files holding the subcircuits")
    parser.add_argument("--hold", action="append", default=[], metavar="NODE=VALUE",
                        help="storage node and the value its cell holds")
    args = parser.parse_args(argv)
    if not args.hold:
        parser.error("at least one --hold is needed")
    holds = []
    for item in args.hold:
        node, _, value = item.partition("=")
        if value not in ("0", "1"):
            parser.error(f"bad --hold {item!r}")
        holds.append((node, int(value)))
    fets = load(args.netlists, open(args.deck).read())
    reads, alters = alter_lines(fets, holds)
    print("\n".join(reads + alters))


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"age.py: {error}")
