"""Wiring capacitance of a drawn block's nets, read from its extracted netlist."""
import argparse
import os
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def value(text):
    text = text.lower()
    if text.endswith("meg"):
        return float(text[:-3]) * 1e6
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def net(node):
    # an "rc" extraction names a net's pieces NET__something
    return node.split("__")[0]


def wiring(path, cell):
    """Capacitance of every net to all other nets, in farads, from the subcircuit cell."""
    totals = {}
    inside = found = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = words[1] == cell
                found = found or inside
                continue
            if keyword == ".ends":
                inside = False
                continue
            if not inside or keyword[0] != "c":
                continue
            if len(words) < 4:
                raise WiringError(f"{path}:{number}: capacitor without a value")
            try:
                farads = value(words[3].split("=")[-1])
            except ValueError:
                raise WiringError(f"{path}:{number}: unreadable value {words[3]}") from None
            first, second = net(words[1]), net(words[2])
            if first == second:
                continue
            totals[first] = totals.get(first, 0.0) + farads
            totals[second] = totals.get(second, 0.0) + farads
    if not found:
        raise WiringError(f"{path} holds no subcircuit {cell}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", action="append", required=True)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        print("wiring: no netlist given and SIGNOFF_NETLIST unset", file=sys.stderr)
        return 1
    try:
        totals = wiring(args.netlist, args.cell)
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name in args.net:
        if name not in totals:
            print(f"wiring: net {name} carries no wiring capacitance in {args.cell}", file=sys.stderr)
            return 1
        print(f"{name}_wiring_pf = {totals[name] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
