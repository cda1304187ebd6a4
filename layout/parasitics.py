#!/usr/bin/env python3
# Core wiring against its targets

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/extracted/glasense_core.spice"

SYMMETRY_LIMIT = 0.1
CROSS_LIMIT = 0.5
DRAIN_LIMIT = 0.8
BITLINE_LIMIT = 15.0
GATE_LIMIT = 8.0

# Mirrored pairs of nets, left side first; the set-reset stage and the sign decoders mirror too
PAIRS = [("DL", "DR"), ("QB", "Q"), ("XQB", "XQ"), ("DOUT", "DATA_B"), ("SN1", "RN1"), ("sign_n", "SIGN")]
DIFFERENTIAL = {"BL", "BLB", "GL", "GR"}


def short_name(net):
    """Drop the instance prefix; the amplifier and latch nets go back to their schematic case."""
    for prefix in ("xsa_", "xol_"):
        if net.startswith(prefix):
            return net[len(prefix):].upper()
    if net.startswith("xin_"):
        return net[len("xin_"):]
    return net


def mirror(net):
    for left, right in PAIRS:
        if net == left:
            return right
        if net == right:
            return left
    if "left" in net:
        return net.replace("left", "right")
    if "right" in net:
        return net.replace("right", "left")
    return None


def read(path):
    """Sum the capacitors of the extracted netlist by unordered net pair, in fF."""
    pairs = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        a, b = short_name(fields[1]), short_name(fields[2])
        value = float(re.sub(r"[fF]$", "e-15", fields[3])) * 1e15
        key = frozenset((a, b))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--all", action="store_true", help="list the nets that pass as well")
    args = parser.parse_args()
    if not args.netlist.exists():
        sys.exit(f"{args.netlist} not found; run signoff extract signoff/core.toml glasense_core first")
    pairs = read(args.netlist)
    nets = sorted({net for key in pairs for net in key})

    def c(a, b):
        return pairs.get(frozenset((a, b)), 0.0)

    def total(net):
        return sum(value for key, value in pairs.items() if net in key and len(key) == 2)

    misses = []

    def verdict(name, figure, limit, text):
        ok = figure <= limit
        if not ok:
            misses.append(name)
        return "PASS" if ok else "MISS", ok

    # Compare each net, or each mirrored pair, against both differential pairs
    print(f"reading {args.netlist.relative_to(ROOT) if args.netlist.is_relative_to(ROOT) else args.netlist}")
    print()
    print("1. symmetry, at most 0.1 fF of difference")
    print(f"     {'net (mirror)':28s} {'to BL':>6s} {'to BLB':>6s} {'diff':>6s}   {'to GL':>6s} {'to GR':>6s} {'diff':>6s}")
    worst = (0.0, "")
    done = set()
    for net in nets:
        if net in DIFFERENTIAL or net in done:
            continue
        other = mirror(net)
        if other is not None and other in nets:
            done |= {net, other}
            if any(net == right for left, right in PAIRS) or "right" in net:
                net, other = other, net
            rows = [(f"{net} ({other})", c(net, "BL"), c(other, "BLB"), c(net, "GL"), c(other, "GR")),
                    (f"{net} ({other}) opposite", c(net, "BLB"), c(other, "BL"), c(net, "GR"), c(other, "GL"))]
        else:
            done.add(net)
            rows = [(net, c(net, "BL"), c(net, "BLB"), c(net, "GL"), c(net, "GR"))]
        for label, bl, blb, gl, gr in rows:
            diff = max(abs(bl - blb), abs(gl - gr))
            status, ok = verdict(f"symmetry {label}", diff, SYMMETRY_LIMIT, "")
            if diff > worst[0]:
                worst = (diff, label)
            if args.all or not ok:
                print(f"{status} {label:28s} {bl:6.2f} {blb:6.2f} {abs(bl - blb):6.2f}   {gl:6.2f} {gr:6.2f} {abs(gl - gr):6.2f}")
    symmetry_misses = sum(1 for name in misses if name.startswith("symmetry"))
    print(f"     worst difference {worst[0]:.2f} fF on {worst[1] or 'none'}; {symmetry_misses} rows missed")

    # Cross coupling inside the pair
    print()
    print("2. cross coupling")
    for a, b, limit in (("GL", "GR", CROSS_LIMIT), ("BL", "GR", CROSS_LIMIT), ("BLB", "GL", CROSS_LIMIT),
                        ("GL", "DL", DRAIN_LIMIT), ("GR", "DR", DRAIN_LIMIT)):
        figure = c(a, b)
        status, ok = verdict(f"coupling {a} {b}", figure, limit, "")
        print(f"{status} C({a}, {b}) {figure:6.2f} fF, limit {limit}")

    # Load on the bitlines and gate nodes, leaving out the share in parallel with CL and CR
    print()
    print("3. load, without BL to GL and BLB to GR")
    for net, own, limit in (("BL", "GL", BITLINE_LIMIT), ("BLB", "GR", BITLINE_LIMIT),
                            ("GL", "BL", GATE_LIMIT), ("GR", "BLB", GATE_LIMIT)):
        figure = total(net) - c(net, own)
        status, ok = verdict(f"load {net}", figure, limit, "")
        print(f"{status} {net:4s} {figure:6.2f} fF of {total(net):6.2f} fF, limit {limit}")

    # Pair itself, for reference
    print()
    print("pair, not judged")
    print(f"     C(BL, GL) {c('BL', 'GL'):.2f}  C(BLB, GR) {c('BLB', 'GR'):.2f}  C(BL, BLB) {c('BL', 'BLB'):.2f}")
    print(f"     C(DL, BL) {c('DL', 'BL'):.2f}  C(DR, BLB) {c('DR', 'BLB'):.2f}  C(DL, DR) {c('DL', 'DR'):.2f}")
    print(f"     total DL {total('DL'):.2f}  DR {total('DR'):.2f}")

    print()
    print(f"{'all targets met' if not misses else f'{len(misses)} items missed'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
