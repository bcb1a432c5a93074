"""Decks of the whole transistor path for the model bench."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "bench/lib/tester.spice"
TOP = ROOT / "circuit/jura_probe.spice"
LOGIC_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def header_at(header: str, temp: float) -> str:
    """The corner's header with its temperature replaced."""
    lines, found = [], False
    for line in header.splitlines():
        if re.match(r"^\s*\.temp\b", line, re.I):
            line, found = f".temp {temp:g}", True
        lines.append(line)
    if not found:
        raise ValueError("the corner header has no .temp line")
    return "\n".join(lines) + "\n"


def path_deck(header: str, netlist: str, temp: float, currents, pads, stem: str, low_range: bool = False) -> str:
    """Pad current and input pin current of channel 0 with the other channels quiet, the pad
    swept down from the top of the window for each input current, so that every sweep starts
    in regulation.

    The input currents are the steps of one outer sweep, so that each pad sweep starts from the
    last solution instead of a cold operating point: channel 0's reference is a current that a
    piecewise-linear table sets from the control voltage ctl, which steps through 0, 1, 2 and on
    to the table's points, where it is exact."""
    step = pads[0] - pads[1]
    range_pin = "range_in" if low_range else "0"
    table = ", ".join(f"{index}, {current:.6e}" for index, current in enumerate(currents))
    lines = [
        "JURA-PROBE whole path for the model fit",
        header_at(header, temp),
        f".include {netlist}",
        f".include {TOP}",
        f".include {CELLS}",
        f".include {LOGIC_CELLS}",
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "vsrc vsrc 0 5.5",
        f"xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 {range_pin} 0 vsen probe_bench",
        "vvsen vsen 0 1.2",
        "vpad pad 0 2.3",
        "vctl ctl 0 0",
        f"bref0 ref0 0 i=pwl(v(ctl), {table})",
        "iref1 ref1 0 0",
        "iref2 ref2 0 0",
        "iref3 ref3 0 0",
        "ven en_in 0 {vddl}",
        "vpre pre_in 0 0",
        "vsel0 sel0_in 0 {vddl}",
        *(["vrange range_in 0 {vddl}"] if low_range else []),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vpad {pads[0]:.4f} {pads[-1] - step / 4:.4f} {-step:.4f} vctl 0 {len(currents) - 0.75:.2f} 1",
        f"wrdata {stem}.txt -i(vpad) i(v.xbench.vpin0)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweeps(path: Path, pads, count: int) -> tuple[np.ndarray, np.ndarray]:
    """Pad and input current from the wrdata file of a nested sweep, as (count, pads) arrays: each
    block of rows is one input current, and each block's pad column is checked against the grid."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape != (count * len(pads), 3):
        raise ValueError(f"{path}: expected {count * len(pads)} rows of 3 columns, read {table.shape}")
    blocks = table.reshape(count, len(pads), 3)
    if not np.allclose(blocks[:, :, 0], pads, atol=1e-6):
        raise ValueError(f"{path}: pad voltages differ from the sweep")
    return blocks[:, :, 1], blocks[:, :, 2]


def spice_init(folder: Path) -> Path:
    """An init folder for our own decks: the caller's settings without HSPICE compatibility,
    under which every DC point of the path decks fell back to gmin stepping (six times slower)."""
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    given = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    lines = given.read_text().splitlines() if given.exists() else []
    lines = [line for line in lines if "ngbehavior" not in line] + ["set num_threads=1"]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return init


def run_deck(deck: str, folder: Path, name: str) -> None:
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder)))
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=env)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} (see {log})")
    text = log.read_text(errors="replace")
    if re.search(r"^\s*Error", text, re.M | re.I):
        raise RuntimeError(f"ngspice reported an error in {log}")
