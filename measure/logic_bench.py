"""Test-entry testbench and reset test in Icarus, on the RTL and on the synthesised netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["logic/test_entry.sv"]
MODEL = ["logic/test_entry_model.sv"]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]

# functional views of the kit cells, with a unit delay on every flip-flop
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# bench: top module, sources beside the design, the figure it prints, its count of samples
BENCHES = {
    "entry": ("test_entry_tb", MODEL + ["logic/test_entry_tb.sv"], "failures", "checks"),
    "reset": ("reset_tb", ["logic/reset_tb.sv"], "unknown_outputs", "instants"),
}


class BenchError(RuntimeError):
    pass


def parse_count(text, name):
    """The integer of the single line 'name = N' in a simulation's output."""
    lines = [line.strip() for line in text.splitlines()]
    hits = [line for line in lines if re.match(rf"{re.escape(name)}\s*=", line)]
    if not hits:
        raise BenchError(f"no '{name} = N' line")
    if len(hits) > 1:
        raise BenchError(f"{len(hits)} '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", hits[0])
    if not match:
        raise BenchError(f"unreadable line '{hits[0]}'")
    return int(match.group(1))


def run(command, log):
    """Run a tool, keep its output in log, and fail on a non-zero exit."""
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing cell model {path}")
    return [str(path) for path in paths]


def synthesise(folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "test_entry.v"
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, OUT=str(folder))
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", "logic/synth.tcl"],
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0 or not netlist.is_file():
        raise BenchError(f"synthesis failed, see {folder / 'yosys.log'}\n{result.stderr}")
    return str(netlist)


def simulate(folder, label, top, sources, defines=()):
    """Compile and run one bench; returns what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = folder / f"{label}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(image), *sources], folder / f"{label}.compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{label}.log")


def bench_figure(output, figure, samples):
    """The bench's figure, refusing a run that checked nothing."""
    value = parse_count(output, figure)
    if parse_count(output, samples) == 0:
        raise BenchError(f"the bench reports no {samples}")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        netlist = synthesise(folder / "synth")
        views = {
            "rtl": (RTL, []),
            "gates": (cell_models() + [netlist], GATE_DEFINES),
        }
        totals = {figure: 0 for _, _, figure, _ in BENCHES.values()}
        for view, (design, defines) in views.items():
            for bench, (top, sources, figure, samples) in BENCHES.items():
                output = simulate(folder, f"{bench}_{view}", top, design + sources, defines)
                value = bench_figure(output, figure, samples)
                print(f"{view:5} {top}: {value} {figure.replace('_', ' ')} "
                      f"in {parse_count(output, samples)} {samples}")
                totals[figure] += value
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
