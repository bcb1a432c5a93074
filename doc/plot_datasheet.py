"""Datasheet curves from a whole signoff run of signoff/jura_probe.toml and the 300-sample mismatch run.

usage: python3 doc/plot_datasheet.py [--run build/signoff/jura_probe]
                                     [--mismatch build/signoff/jura_probe.sim.mismatch] [--out doc]
Needs matplotlib, which only this script imports.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit as model_fit  # noqa: E402

CORNERS = {"tt": 27.0, "ss_cold": -40.0, "fs_cold_hv": -40.0, "ff_hot": 125.0, "ss_hot_lv": 125.0}
KELVIN = 273.15


def read_params(path: Path, suffix: str = "") -> dict:
    params = {}
    for line in path.read_text().splitlines():
        name, value = (part.strip() for part in line.split("="))
        if suffix and not name.endswith(suffix):
            raise ValueError(f"{path}: {name} lacks the suffix {suffix}")
        params[name[:len(name) - len(suffix)]] = float(value)
    if set(params) != set(model_fit.NAMES):
        raise ValueError(f"{path}: parameters differ from the model's")
    return params


def model_runs(run: Path, bench: str = "model", suffix: str = ""):
    for corner, temp in CORNERS.items():
        folder = run / "spec" / bench / corner
        data = np.loadtxt(folder / "path.txt", ndmin=2)
        yield corner, temp, data, read_params(folder / "params.txt", suffix)


def gain_curves(run: Path, out: Path, bench: str, suffix: str, gain: float, currents, limits, ylim, title, name):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, temp, data, params in model_runs(run, bench, suffix):
        at = (data[:, 0] == temp) & np.isclose(data[:, 2], 2.3)
        if not at.any():
            raise ValueError(f"{bench} at {corner}: no point at {temp} C and pad 2.3 V")
        order = np.argsort(data[at, 4])
        iin, ipad = data[at, 4][order], data[at, 3][order]
        line, = axes.semilogx(iin * 1e6, ipad / iin, "o", markersize=4, label=f"{corner} transistors")
        sweep = np.logspace(np.log10(currents[0]), np.log10(currents[1]), 200)
        model = model_fit.pad_current(params, sweep, 2.3, temp + KELVIN, gain=gain)
        axes.semilogx(sweep * 1e6, model / sweep, "-", color=line.get_color(), linewidth=1, label=f"{corner} model")
    axes.axhspan(*limits, color="0.92", zorder=0)
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("gain Ipad / Iin")
    axes.set_ylim(*ylim)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)


def gain_against_current(run: Path, out: Path):
    gain_curves(run, out, "model", "", model_fit.GAIN, (50e-9, 70e-6), (9.85, 10.15), (9.8, 10.1),
                "Gain at pad 2.3 V, each corner at its own temperature", "gain_vs_current.png")


def gain100_against_current(run: Path, out: Path):
    gain_curves(run, out, "model100", "_low", model_fit.GAIN_LOW, (50e-9, 5e-6), (98, 102), (99, 100.5),
                "Low range: gain at pad 2.3 V, each corner at its own temperature", "gain100_vs_current.png")


def gain_against_pad(run: Path, out: Path):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, temp, data, _ in model_runs(run):
        if corner not in ("ss_cold", "ff_hot"):
            continue
        for current in (200e-9, 5e-6, 50e-6, 70e-6):
            at = (data[:, 0] == temp) & np.isclose(data[:, 1], current)
            order = np.argsort(data[at, 2])
            axes.plot(data[at, 2][order], (data[at, 3] / data[at, 4])[order], linewidth=1,
                      label=f"{corner}, {current * 1e6:g} uA")
    axes.axvspan(1.8, 2.8, color="0.92", zorder=0)
    axes.set_xlabel("pad voltage (V)")
    axes.set_ylabel("gain Ipad / Iin")
    axes.set_ylim(9.95, 10.02)
    axes.set_title("Gain against pad voltage (window shaded)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "gain_vs_pad.png")
    plt.close(figure)


def settling(run: Path, out: Path):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(run / "spec/settling" / corner / "settle.txt", skiprows=1, ndmin=2)
        time, ipad = data[:, 0], data[:, 1]
        axes.plot(time * 1e6, 100 * (ipad / ipad[-1] - 1), linewidth=1, label=corner)
    axes.axhspan(-0.5, 0.5, color="0.85", zorder=0)
    axes.axvline(40, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("pad current against its final value (%)")
    axes.set_xlim(15, 60)
    axes.set_ylim(-5, 5)
    axes.set_title("Switch from 50 uA to 200 nA at 20 us, pre window to 28 us")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "settling.png")
    plt.close(figure)


def mismatch(run: Path, out: Path):
    gains = []
    for log in sorted(run.glob("spec/mismatch/tt_sample_*/run.log")):
        found = re.findall(r"^gain = ([-+0-9.eE]+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise ValueError(f"{log}: expected one gain line")
        gains.append(float(found[0]))
    if len(gains) < 30:
        raise ValueError(f"{run}: only {len(gains)} mismatch samples")
    gains = np.array(gains)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(gains, bins=30, color="0.5")
    sigma = 100 * gains.std(ddof=1) / gains.mean()
    axes.set_xlabel("gain at 5 uA, pad 2.3 V")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(gains)} mismatch samples at tt, sigma {sigma:.3f}% of the mean")
    figure.tight_layout()
    figure.savefig(out / "mismatch.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/signoff/jura_probe"))
    parser.add_argument("--mismatch", type=Path, default=Path("build/signoff/jura_probe.sim.mismatch"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    gain_against_current(args.run, args.out)
    gain100_against_current(args.run, args.out)
    gain_against_pad(args.run, args.out)
    settling(args.run, args.out)
    mismatch(args.mismatch, args.out)


if __name__ == "__main__":
    main()
