"""Model bench: the whole transistor path at the corner, the model's fit, and their agreement."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import fit as model_fit
from model.paths import ROOT, path_deck, read_sweeps, run_deck

# grid: the fit takes one part, the comparison every other point. The temperatures hold the three
# corner temperatures (-40, 27 and 125 C), with 70 and 125 C for the input loss's activation energy
# and 100 C between them for the comparison.
FIT_TEMPS_C = (-40.0, 70.0, 125.0)
CHECK_TEMPS_C = (27.0, 100.0)
FIT_CURRENTS = (100e-9, 200e-9, 500e-9, 2e-6, 10e-6, 30e-6, 70e-6)
CHECK_CURRENTS = (300e-9, 1e-6, 5e-6, 20e-6, 50e-6)
STRETCH_CURRENTS = (50e-9,)
FIT_PADS = (1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 2.3, 2.8)
PADS = tuple(np.round(np.arange(2.8, 1.2999, -0.05), 4))
WINDOW = (1.8, 2.8)
AGREEMENT = (200e-9, 50e-6)
STRETCH = (50e-9, 70e-6)
KELVIN = 273.15

# The low range's gain is flat within 0.01% over the pad window and falls 0.03% at 5 uA and 1.3 V,
# so a pad step of 0.1 V and five temperatures carry the fit and the comparison. The sweep stops at
# 1.3 V, because below it single DC points at fs and ff land on a wrong solution (gain 3 to 60).
LOW_FIT_TEMPS_C = (-40.0, 70.0, 125.0)
LOW_CHECK_TEMPS_C = (27.0, 100.0)
LOW_FIT_CURRENTS = (50e-9, 100e-9, 300e-9, 1e-6, 5e-6)
LOW_CHECK_CURRENTS = (70e-9, 200e-9, 2e-6)
LOW_PADS = tuple(np.round(np.arange(2.8, 1.2999, -0.1), 4))
LOW_AGREEMENT = (50e-9, 5e-6)


class Grid(NamedTuple):
    fit_temps: tuple
    check_temps: tuple
    fit_currents: tuple
    check_currents: tuple
    fit_pads: tuple
    pads: tuple
    agreement: tuple


HIGH_GRID = Grid(FIT_TEMPS_C, CHECK_TEMPS_C, FIT_CURRENTS, CHECK_CURRENTS, FIT_PADS, PADS, AGREEMENT)
LOW_GRID = Grid(LOW_FIT_TEMPS_C, LOW_CHECK_TEMPS_C, LOW_FIT_CURRENTS, LOW_CHECK_CURRENTS, FIT_PADS, LOW_PADS,
                LOW_AGREEMENT)


def on_grid(values, grid):
    return np.isin(np.round(values, 12), np.round(np.asarray(grid), 12))


def transistor_runs(folder: Path, header: str, netlist: str, grid: Grid = HIGH_GRID,
                    low_range: bool = False) -> np.ndarray:
    """Rows of (temperature C, set current, pad voltage, pad current, input pin current)."""
    currents = sorted(grid.fit_currents + grid.check_currents)
    temps = grid.fit_temps + grid.check_temps

    # Every temperature at once, one thread each: the planted fault that this bench catches reruns
    # it after every other bench, two corners at a time with most cores idle, and sets CI's length.
    def run(temp):
        stem = f"path_{temp:+.0f}C"
        run_deck(path_deck(header, netlist, temp, currents, grid.pads, stem, low_range), folder, stem)

    with ThreadPoolExecutor(max_workers=len(temps)) as pool:
        list(pool.map(run, temps))

    rows = []
    for temp in temps:
        ipad, iin = read_sweeps(folder / f"path_{temp:+.0f}C.txt", grid.pads, len(currents))
        for index, current in enumerate(currents):
            for pad, a, b in zip(grid.pads, ipad[index], iin[index]):
                rows.append((temp, current, pad, a, b))
    return np.array(rows)


def model_parameters(params: dict, low_range: bool = False) -> dict:
    """The fit's parameters under the model's names for the range."""
    if set(params) != set(model_fit.NAMES):
        raise ValueError(f"expected the parameters {', '.join(model_fit.NAMES)}, got {', '.join(params)}")
    suffix = "_low" if low_range else ""
    return {name + suffix: float(params[name]) for name in model_fit.NAMES}


def model_deck(osdi: Path, params: dict, temp: float, points, stem: str, low_range: bool = False) -> str:
    """One model instance for each (input current, pad voltage) point, solved in one op."""
    values = " ".join(f"{name}={value:.10e}" for name, value in model_parameters(params, low_range).items())
    range_node = "range" if low_range else "0"
    lines = [
        "JURA-PROBE model at every point of the grid",
        f".temp {temp:g}",
        f".model probe_model jura_probe_model {values}",
    ]
    if low_range:
        lines.append("vrange range 0 dc 1.8")
    for index, (current, pad) in enumerate(points):
        lines += [
            f"iin{index} 0 in{index} dc {current:.8e}",
            f"vpad{index} pad{index} 0 dc {pad:.4f}",
            f"nprobe{index} in{index} {range_node} pad{index} 0 probe_model",
        ]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for start in range(0, len(points), 40):
        names = " ".join(f"i(vpad{k})" for k in range(start, min(start + 40, len(points))))
        lines.append(f"wrdata {stem}_{start}.txt {names}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_runs(folder: Path, osdi: Path, params: dict, points_by_temp: dict, low_range: bool = False) -> dict:
    """Sinking pad current of the model at each temperature's points."""
    results = {}
    for temp, points in points_by_temp.items():
        stem = f"model_{temp:+.0f}C"
        run_deck(model_deck(osdi, params, temp, points, stem, low_range), folder, stem)
        currents = []
        for start in range(0, len(points), 40):
            table = np.loadtxt(folder / f"{stem}_{start}.txt", skiprows=1, ndmin=2)
            count = min(40, len(points) - start)
            if table.shape != (1, 1 + count):
                raise ValueError(f"{stem}_{start}.txt: expected one row of {1 + count} columns")
            currents.extend(-table[0, 1:])
        results[temp] = np.array(currents)
    return results


def compile_model(folder: Path) -> Path:
    osdi = folder / "jura_probe.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/jura_probe.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.exists():
        raise RuntimeError(f"openvaf failed: {done.stdout}{done.stderr}")
    return osdi


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="whole path on transistors against the fitted model")
    parser.add_argument("--range", dest="range_pin", type=int, choices=(0, 1), default=0,
                        help="level of the range pin: 0 for gain 10, 1 for gain 100")
    low_range = parser.parse_args(argv).range_pin == 1
    grid = LOW_GRID if low_range else HIGH_GRID

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])

    data = transistor_runs(folder, header, netlist, grid, low_range)
    temp, setting, pad, ipad, iin = data.T
    np.savetxt(folder / "path.txt", data, header="temp_c set_a pad_v ipad_a iin_a")

    used = on_grid(temp, grid.fit_temps) & on_grid(setting, grid.fit_currents) & on_grid(pad, grid.fit_pads)
    params, fit_pct = model_fit.fit(iin[used], pad[used], temp[used] + KELVIN, ipad[used], low_range=low_range)
    (folder / "params.txt").write_text("".join(f"{k} = {v:.10e}\n" for k, v in
                                               model_parameters(params, low_range).items()))

    # the model where the transistors ran, inside the window, and at the stretch currents
    window = (pad >= WINDOW[0] - 1e-9) & (pad <= WINDOW[1] + 1e-9)
    stretch_currents = () if low_range else STRETCH_CURRENTS
    osdi = compile_model(folder)
    points_by_temp = {}
    for t in sorted(set(temp)):
        here = window & (temp == t)
        points = list(zip(iin[here], pad[here]))
        points += [(current, p) for current in stretch_currents for p in grid.pads if WINDOW[0] <= p <= WINDOW[1]]
        points_by_temp[t] = points
    model = model_runs(folder, osdi, params, points_by_temp, low_range)

    # agreement on points the fit did not use
    compared_model, compared_ref, compared_70u = [], [], []
    for t in sorted(set(temp)):
        here = window & (temp == t)
        count = int(here.sum())
        unused = ~used[here]
        inside = (setting[here] >= grid.agreement[0]) & (setting[here] <= grid.agreement[1])
        compared_model.append(model[t][:count][unused & inside])
        compared_ref.append(ipad[here][unused & inside])
        compared_70u.append(np.abs(model[t][:count][unused] / ipad[here][unused] - 1))
    err_pct = model_fit.gain_error_pct(np.concatenate(compared_model), np.concatenate(compared_ref))

    for name, value in params.items():
        print(f"param_{name} = {value:.6e}")
    print(f"fit_err_pct = {fit_pct:.5f}")
    print(f"compared_points = {sum(len(x) for x in compared_ref)}")
    if low_range:
        print(f"err_pct = {err_pct:.5f}")
        return 0
    err_70u_pct = float(100 * np.max(np.concatenate(compared_70u)))

    # the model's own gain at the corner's temperature, 50 nA to 70 uA
    stretch_temp = min(model, key=lambda t: abs(t - corner_temp))
    if abs(stretch_temp - corner_temp) > 1e-6:
        raise ValueError(f"the corner's temperature {corner_temp} C is not on the grid")
    currents = np.array([p[0] for p in points_by_temp[stretch_temp]])
    gain = model[stretch_temp] / currents
    setting_at = np.concatenate([setting[window & (temp == stretch_temp)],
                                 np.repeat(STRETCH_CURRENTS, len(model[stretch_temp]) - int((window & (temp == stretch_temp)).sum()) ) ])
    inside = (setting_at >= STRETCH[0]) & (setting_at <= STRETCH[1])
    stretch_pct = float(100 * np.max(np.abs(gain[inside] / model_fit.GAIN - 1)))

    print(f"err_70u_pct = {err_70u_pct:.5f}")
    print(f"err_pct = {err_pct:.5f}")
    print(f"stretch_err_pct = {stretch_pct:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
