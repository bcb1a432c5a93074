# the project's own extracted netlist of a block with diodes: Magic's, with rs_int=0 on every diode card
import argparse
import re
import sys

DIODE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__diode_\S+)(\s.*)?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def rewrite(text):
    """Return the netlist with rs_int=0 on each diode instance, and the number of diodes."""
    lines, count = [], 0
    for line in text.splitlines():
        match = DIODE.match(line.strip())
        if match:
            if re.search(r"\brs_int\s*=", line, re.IGNORECASE):
                raise NetlistError(f"diode already sets rs_int: {line.strip()}")
            line = line.rstrip() + " rs_int=0"
            count += 1
        elif re.match(r"^d\S*\s", line.strip(), re.IGNORECASE):
            raise NetlistError(f"diode as a primitive, not a kit card: {line.strip()}")
        lines.append(line)
    if count == 0:
        raise NetlistError("no diode card in the netlist")
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text, count = rewrite(handle.read())
    except (OSError, NetlistError) as error:
        print(f"diode_netlist: {error}", file=sys.stderr)
        return 1
    header = f"* written by layout/diode_netlist.py from {args.source}: rs_int=0 on {count} diodes\n"
    with open(args.output, "w") as handle:
        handle.write(header + text)
    print(f"{args.output}: rs_int=0 on {count} diodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
