"""Loop gain and phase margin from the two runs of a Tian probe."""

import argparse
import sys

import numpy as np

from measure import table


class LoopError(ValueError):
    pass


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from the probe node voltage v and probe source current i.

    Run 1 drives the probe's voltage source and run 2 its current source, each with unit
    amplitude and the other at zero.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, gain):
    """Smallest phase margin in degrees over every unity crossing, and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise LoopError("too few points or columns of unequal length")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency does not rise")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise LoopError("loop gain is below one at the lowest frequency")

    crossings = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if crossings.size == 0:
        raise LoopError("loop gain never falls to one in the swept range")

    worst = None
    for k in crossings:
        # interpolate on log frequency between the two samples around 0 dB
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        margin = 180.0 + angle
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(10 ** log_f))
    return worst


def from_files(run1, run2):
    columns = ["frequency", "v_re", "v_im", "i_re", "i_im"]
    first = table.read(run1, columns)
    second = table.read(run2, columns)
    if first["frequency"] != second["frequency"]:
        raise LoopError("the two probe runs have different frequencies")
    v1 = np.array(first["v_re"]) + 1j * np.array(first["v_im"])
    i1 = np.array(first["i_re"]) + 1j * np.array(first["i_im"])
    v2 = np.array(second["v_re"]) + 1j * np.array(second["v_im"])
    i2 = np.array(second["i_re"]) + 1j * np.array(second["i_im"])
    return phase_margin(first["frequency"], tian_loop_gain(v1, i1, v2, i2))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", nargs=3, action="append", metavar=("FIGURE", "RUN1", "RUN2"),
                        required=True, help="a probe pair; each figure prints the worst of its pairs")
    args = parser.parse_args(argv)

    worst = {}
    try:
        for figure, run1, run2 in args.case:
            margin, unity = from_files(run1, run2)
            print(f"{run1}: phase margin {margin:.2f} deg at {unity:.4g} Hz")
            worst[figure] = min(margin, worst.get(figure, margin))
    except (table.TableError, LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for figure, margin in worst.items():
        print(f"{figure} = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
