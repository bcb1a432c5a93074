"""Settling time of a recorded current after an edge."""

import argparse
import sys

import numpy as np

from measure import table


class SettlingError(ValueError):
    pass


def settle_time(time, value, edge, band=0.005, final_span=5e-6):
    """Seconds from edge until value stays within band of its final value.

    The final value is the mean over the last final_span of the record. A record that is
    still outside the band in that last span has not settled, and is an error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size:
        raise SettlingError("record too short or columns of unequal length")
    if np.any(np.diff(time) < 0):
        raise SettlingError("time runs backwards")
    if not time[0] <= edge < time[-1] - final_span:
        raise SettlingError(f"edge {edge:g} s lies outside the record")

    tail = time >= time[-1] - final_span
    final = value[tail].mean()
    if final == 0:
        raise SettlingError("final value is zero, so a relative band means nothing")

    outside = np.abs(value - final) > band * abs(final)
    outside &= time >= edge
    if np.any(outside & tail):
        raise SettlingError("still outside the band at the end of the record")
    if not np.any(outside):
        return 0.0

    last = np.nonzero(outside)[0][-1]
    # interpolate the band crossing between the last sample outside and the next one
    limit = final + np.sign(value[last] - final) * band * abs(final)
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    crossing = t0 if v1 == v0 else t0 + (limit - v0) * (t1 - t0) / (v1 - v0)
    return float(crossing - edge)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--column", default="ipad")
    parser.add_argument("--edge", type=float, required=True, help="edge time in seconds")
    parser.add_argument("--band", type=float, default=0.005)
    parser.add_argument("--name", default="t_us")
    args = parser.parse_args(argv)

    try:
        data = table.read(args.file, ["time", args.column])
        seconds = settle_time(data["time"], data[args.column], args.edge, args.band)
    except (table.TableError, SettlingError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
