# the project's own extracted netlist of a block with diodes: Magic's, with rs_int=0 on every diode card
import argparse
import os
import re
import subprocess
import sys
import tempfile

DIODE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__diode_\S+)(\s.*)?$", re.IGNORECASE)

# Magic's settings as the sign-off extraction has them, capacitance only
MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""

# In its LVS mode Magic writes a diode's area in pm2 and its perimeter in pm.
SCALE = {"area": 1e-12, "perim": 1e-6, "pj": 1e-6}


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


def extract(gds, cell):
    """Run Magic on one cell of a GDS and return its netlist as Magic wrote it."""
    if not os.path.isfile(gds):
        raise NetlistError(f"no GDS at {gds}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rcfile = os.path.join(pdk_root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise NetlistError(f"no Magic setup at {rcfile}")
    with tempfile.TemporaryDirectory() as work:
        script = os.path.join(work, "extract.tcl")
        with open(script, "w") as handle:
            handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell))
        try:
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], cwd=work,
                                 capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise NetlistError(f"Magic did not run: {error}")
        netlist = os.path.join(work, f"{cell}.spice")
        if "SCRIPT FINISHED" not in run.stdout or not os.path.isfile(netlist):
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-5:])
            raise NetlistError(f"Magic failed on {cell} in {gds}:\n{tail}")
        with open(netlist) as handle:
            return handle.read()


def block(text, cell, ports):
    """Magic's flat netlist as a subcircuit with the given port order and diode sizes in um."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    body, nets = [], set()
    for line in lines:
        line = line.split(" $ ")[0].rstrip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0].startswith("."):
            raise NetlistError(f"unexpected control line: {line}")
        terminals = [word for word in words[1:] if "=" not in word]
        if DIODE.match(line):
            words = [scale(word) for word in words]
            nets.update(terminals[:2])
        elif words[0][0].lower() == "x":
            nets.update(terminals[:-1])
        else:
            nets.update(terminals[:2])
        body.append(" ".join(words))
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"ports not in the extracted {cell}: {' '.join(missing)}")
    return "\n".join([f".subckt {cell} {' '.join(ports)}"] + body + [f".ends {cell}"]) + "\n"


def scale(word):
    name, _, value = word.partition("=")
    if name.lower() not in SCALE:
        return word
    try:
        number = float(value) * SCALE[name.lower()]
    except ValueError:
        raise NetlistError(f"diode size is not a number: {word}")
    # a diode from 0.01 um2 to a square millimetre, to catch a change of Magic's units
    if not 1e-3 <= number <= 1e6:
        raise NetlistError(f"diode size out of range after scaling: {word}")
    return f"{name}={number:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--gds", required=True, help="the GDS that Magic extracts")
    parser.add_argument("--cell", required=True, help="the cell to extract from the GDS")
    parser.add_argument("--ports", required=True, help="the subcircuit's ports in order, as one string")
    args = parser.parse_args(argv)
    try:
        text, count = rewrite(block(extract(args.gds, args.cell), args.cell, args.ports.split()))
    except (OSError, NetlistError) as error:
        print(f"diode_netlist: {error}", file=sys.stderr)
        return 1
    header = f"* written by layout/diode_netlist.py from {args.gds}: rs_int=0 on {count} diodes\n"
    with open(args.output, "w") as handle:
        handle.write(header + text)
    print(f"{args.output}: rs_int=0 on {count} diodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
