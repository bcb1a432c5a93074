"""Short benches at the crossings outside the locked corners, written to doc/crossings.rst."""

import argparse
import concurrent.futures
import dataclasses
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "signoff/crossings/crossings.toml"
LIMITS = "signoff/jura_probe.limits.toml"
OWN = "signoff/jura_probe.toml"
DOCUMENT = "doc/crossings.rst"
OUT = "build/crossings"
TIMEOUT_S = 3600

# bench, what it exercises
BENCHES = [
    ("function", "The whole path through every block, the main proof."),
    ("gain", "DC gain of the mux, core, pad switch and ESD path over input current and pad voltage."),
    ("leakage", "The port off, through the pad switch, the ESD diodes and the supply clamp."),
    ("mux_switch", "The steering mux and the precharge block at a channel switch."),
    ("shifter", "One level shifter with its vddl-absent detector."),
    ("vddl", "vddl dropping out with the port on."),
    ("vddl_start", "Power-up without vddl."),
    ("startup", "Bias start-up and the supply clamp on the vdd ramp."),
    ("loop", "The regulation loop of the DRCCM core."),
    ("copier", "The precharge copier's loop as a follower into the g2 line."),
    ("padstep", "The pad hold and the N4 gate boost, as the pad comes back from 0 V at 200 nA."),
    ("settling", "The precharge copier and its reference at a switch from 50 uA to 200 nA."),
    ("enable", "The reference's start-up and the copier at an enable onto 200 nA."),
]

# longest first, so that the workers finish together
ORDER = ["gain", "function", "padstep", "settling", "enable", "startup", "leakage", "vddl", "vddl_start", "mux_switch", "shifter", "copier", "loop"]

REASONS = {
    "ff_cold_hv": "fast transistors cold at the top supply, for the highest gm in the loop and the strongest shifter pull-ups",
    "ff_hot_lv": "fast and hot at the lowest supply, for leakage against the least headroom",
    "sf_cold_lv": "fast NMOS against slow PMOS (the mirror of fs_cold_hv) at 3.0 V, for the weakest PMOS mirrors and pull-ups",
    "ff_hot_hv_rc_high": "125 C and 5.5 V as in ff_hot, where the clamp's largest RC meets the steepest ramp at its lowest threshold and the high res_xhigh_po leaves the least precharge bias against the most leakage",
    "ss_cold_lv_rc_low": "-40 C and 3.0 V as in ss_cold, where the low res_xhigh_po asks the most precharge bias of the least headroom and the clamp RC is smallest",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
VALUE = re.compile(rf"(?:{NUMBER})(?:\.\.(?:{NUMBER}))?(?:\(sigma (?:{NUMBER})\))?", re.IGNORECASE)
ITEM = re.compile(r"([A-Za-z_]\w*)=(.+)")
ROW = re.compile(r"row ([\w.-]+), ([^:]+): (.+)")
LIMIT = re.compile(r"\((at (?:most|least)[^)]*)\)")


class CrossingsError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    status: str
    limit: str
    text: str


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    command: list
    seconds: float = 0.0
    returncode: int = 0
    output: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    rows: list = dataclasses.field(default_factory=list)
    source: str = ""
    error: str = ""


def parse_figures(line, bench, corner):
    """{name: value as printed} from signoff's 'BENCH CORNER: a=1, b=2' line."""
    head = f"{bench} {corner}: "
    if not line.startswith(head):
        raise CrossingsError(f"not a figure line of {bench} at {corner}: {line!r}")
    figures = {}
    for item in line[len(head):].split(", "):
        match = ITEM.fullmatch(item.strip())
        if not match or not VALUE.fullmatch(match.group(2)):
            raise CrossingsError(f"{bench} at {corner}: garbled figure {item!r}")
        name, value = match.groups()
        if name in figures:
            raise CrossingsError(f"{bench} at {corner}: {name} printed twice")
        figures[name] = value
    return figures


def parse_row(line):
    match = ROW.fullmatch(line.strip())
    if not match:
        raise CrossingsError(f"garbled row line: {line!r}")
    name, status, text = match.groups()
    limit = LIMIT.search(text)
    return Row(name, status.strip(), limit.group(1) if limit else "", text)


def parse_output(text, bench, corner):
    """Figures, row verdicts and the simulated views from one `signoff sim` run."""
    figures = None
    rows = []
    source = ""
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            if figures is not None:
                raise CrossingsError(f"{bench} at {corner}: two figure lines")
            figures = parse_figures(line, bench, corner)
        elif line.startswith("row "):
            rows.append(parse_row(line))
        elif line.startswith("Not a sign-off. "):
            source = line[len("Not a sign-off. "):].split("; runs in")[0]
    if figures is None:
        raise CrossingsError(f"{bench} at {corner}: no figures printed")
    return figures, rows, source


def read_rows():
    """{row name: (figure, locked)} from the locked limits and the project's own rows."""
    rows = {}
    for path, locked in ((LIMITS, True), (OWN, False)):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = (spec["figure"], locked)
    return rows


def read_corners():
    with open(CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    missing = [corner["name"] for corner in corners if corner["name"] not in REASONS]
    if missing:
        raise CrossingsError(f"no reason written for {', '.join(missing)}")
    return corners


def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{OUT}/{corner}/{bench}"]


def simulate(bench, corner):
    run = Run(bench, corner, command(bench, corner))
    start = time.monotonic()
    try:
        result = subprocess.run(run.command, capture_output=True, text=True, timeout=TIMEOUT_S)
        run.returncode = result.returncode
        run.output = result.stdout + result.stderr
    except subprocess.TimeoutExpired as error:
        # the partial output comes back as bytes even in text mode
        partial = error.stdout or b""
        run.returncode = -1
        run.output = partial.decode(errors="replace") if isinstance(partial, bytes) else partial
        run.error = f"timed out after {TIMEOUT_S} s"
    except OSError as error:
        run.returncode = -1
        run.error = f"could not start signoff: {error}"
    run.seconds = time.monotonic() - start

    if run.returncode != 0 and not run.error:
        run.error = f"exit status {run.returncode}"
    try:
        run.figures, run.rows, run.source = parse_output(run.output, bench, corner)
    except CrossingsError as error:
        run.error = f"{run.error}, {error}" if run.error else str(error)
    return run


# document

def cell(run, figure, figure_rows):
    if figure not in run.figures:
        return "failed" if run.error else "not printed"
    verdicts = [row.status.split()[0] for row in run.rows if row.name in figure_rows]
    verdict = " ".join(sorted(set(verdicts)))
    return f"{run.figures[figure]} {verdict}".strip()


def limit_text(figure_rows, runs):
    parts = []
    for name, locked in figure_rows.items():
        limits = {row.limit for run in runs for row in run.rows if row.name == name and row.limit}
        label = f"``{name}``" if locked else f"``{name}``, own"
        parts.append(f"{' or '.join(sorted(limits)) or 'not judged in these runs'} ({label})")
    return "; ".join(parts)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for values in [header] + rows:
        lines.append(f"   * - {values[0]}")
        lines.extend(f"     - {value}" for value in values[1:])
    return lines + [""]


def render(corners, runs, row_figures, seconds, jobs, revision):
    names = [corner["name"] for corner in corners]
    by_key = {(run.bench, run.corner): run for run in runs}
    title = "Crossings outside the locked corners"
    lines = [
        title, "=" * len(title), "",
        "This page is generated by ``measure/crossings.py`` and is rewritten by ``make crossings``,"
        " so changes belong in the script or in ``signoff/crossings/crossings.toml``.", "",
        "Four of the five locked corners pair slow transistors with the cold and fast ones with the heat,"
        " and the fifth, ss_hot_lv, puts slow transistors at 125 C and 3.0 V."
        " Here each block's shortest bench is run once at the pairings that the specification's"
        " temperature and supply ranges also allow, and at the passives set against the transistors."
        " The crossings are corners of ``signoff/crossings/crossings.toml``, which includes"
        " ``signoff/jura_probe.toml`` for its benches and rows and gates nothing.", "",
        "Crossings", "---------", "",
        "Without a pairing of its own, the passives follow the transistors as in the locked corners."
        " The two passive crossings keep the temperature and supply of the locked corner with the same"
        " transistors, so the passives alone change against it."
        " vddl is 1.62 V wherever vdd is 3.0 V, the transistors are slow or the temperature is -40 C,"
        " and 1.98 V with ff transistors otherwise.", "",
    ]
    table = [[corner["name"], corner["process"], f"{corner['temp']} C", f"{corner['vdd']} V",
              f"{corner['params']['vddl']} V", f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}",
              REASONS[corner["name"]]] for corner in corners]
    lines += list_table(["crossing", "process", "temp", "vdd", "vddl", "res, cap", "why"], table,
                        [14, 6, 6, 5, 6, 8, 55])

    lines += ["Figures", "-------", "",
              "Each table holds one bench. A column is one run of"
              " ``signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1``,"
              " and each cell gives the figure as printed and the verdict that signoff printed for every row"
              " on it. The limit column names those rows, locked unless marked own. Rows that the locked"
              " file holds at named corners alone are judged here too, as a guide.", ""]
    for bench, purpose in BENCHES:
        bench_runs = [by_key[(bench, name)] for name in names]
        lines += [bench, "~" * len(bench), "", purpose, ""]
        figures = []
        for run in bench_runs:
            figures += [figure for figure in run.figures if figure not in figures]
        rows = []
        for figure in figures:
            figure_rows = row_figures.get(f"{bench}.{figure}", {})
            rows.append([f"``{figure}``", limit_text(figure_rows, bench_runs)]
                        + [cell(run, figure, figure_rows) for run in bench_runs])
        rows.append(["run time (s)", ""] + [f"{run.seconds:.0f}" for run in bench_runs])
        lines += list_table(["figure", "limit"] + names, rows, [14, 16] + [10] * len(names))
        sources = sorted({run.source for run in bench_runs if run.source})
        if sources:
            lines += ["Simulated: " + " ".join(sources), ""]

    lines += ["Runs that failed", "----------------", ""]
    failed = [run for run in runs if run.error]
    if not failed:
        lines += ["Every run completed and printed its figures.", ""]
    for run in failed:
        lines += [f"``{bench_command(run)}`` failed: {run.error}.", "", "::", ""]
        tail = run.output.strip().splitlines()[-15:] or ["(no output)"]
        lines += [f"   {line}" for line in tail] + [""]

    lines += ["Run time", "--------", "",
              f"The {len(runs)} runs took {seconds / 60:.1f} min with {jobs} in parallel, on {revision}.", ""]
    return "\n".join(lines)


def describe_revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuit", "bench", "signoff"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        return f"a revision that git could not name ({error})"
    return f"commit {commit} with local changes in circuit, bench or signoff" if changed else f"commit {commit}"


def bench_command(run):
    return " ".join(run.command[:6])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", default=DOCUMENT)
    args = parser.parse_args(argv)

    corners = read_corners()
    row_figures = {}
    for name, (figure, locked) in read_rows().items():
        row_figures.setdefault(figure, {})[name] = locked

    order = [(bench, corner["name"]) for bench in ORDER for corner in corners]
    start = time.monotonic()
    runs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, bench, corner) for bench, corner in order]
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            runs.append(run)
            missed = [row.name for row in run.rows if not row.status.startswith("met")]
            state = f"failed: {run.error}" if run.error else (f"missed {', '.join(missed)}" if missed else "ok")
            print(f"{run.bench} at {run.corner}: {run.seconds:.0f} s, {state}", flush=True)
    seconds = time.monotonic() - start

    text = render(corners, runs, row_figures, seconds, args.jobs, describe_revision())
    Path(args.output).write_text(text)
    failed = [run for run in runs if run.error]
    print(f"{len(runs)} runs in {seconds / 60:.1f} min, {len(failed)} failed; written {args.output}")
    # a run that could not be read fails the target, while missed rows are findings on the page
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
