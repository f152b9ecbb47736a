# ---------------------------------------------------------------------------
# crossings.py    corner crossings and mismatch sweep, outside CI
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import json
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIGURATION = "signoff/tabard_therm.toml"


class CrossingError(RuntimeError):
    """A configuration or a run that cannot be tabulated."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


# ---------------------------------------------------------------------------
# Crossing corners and benches
# ---------------------------------------------------------------------------

CROSSINGS = (
    #      name              process  vdd   temp  res     cap
    Corner("ss_cold_low_rc", "ss",    1.7,  -40,  "low",  "low"),
    Corner("ff_hot_high_rc", "ff",    1.9,  125,  "high", "high"),
    Corner("ff_hot_low_vdd", "ff",    1.7,  125,  "low",  "low"),
    Corner("ss_hot",         "ss",    1.7,  125,  "high", "high"),
    Corner("ff_cold",        "ff",    1.9,  -40,  "low",  "low"),
)

BENCHES = ("stability", "startup", "supply_ripple", "front_end", "cmp_offset", "dac_settling", "dnl",
           "cmp_offset_drift", "cmp_noise", "conversion12")

CROSSINGS_FOLDER = Path("build/crossings")
CROSSINGS_FILE   = CROSSINGS_FOLDER / "tabard_therm_crossings.toml"
CROSSINGS_REPORT = CROSSINGS_FOLDER / "crossings.md"

# ---------------------------------------------------------------------------
# Mismatch sweep
# ---------------------------------------------------------------------------

# signoff sim --samples 4 runs samples 1 to 4 and sets SIGNOFF_SEED and the
# header's .option seed to the sample number, so these are the seeds.
SEEDS = (1, 2, 3, 4)

MISMATCH_FOLDER  = Path("build/sweep_mismatch")
MISMATCH_FILE    = MISMATCH_FOLDER / "tabard_therm_sweep_mismatch.toml"
MISMATCH_BENCH   = "sweep_mismatch"
MISMATCH_FIGURES = ("code_cold", "code_room", "code_hot", "temp_error_c", "raw_error_c")
MISMATCH_UNITS   = {"code_cold": "LSB", "code_room": "LSB", "code_hot": "LSB",
                    "temp_error_c": "C", "raw_error_c": "C"}

ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)\b(.*)$")
FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+)")
MORE = re.compile(r"([A-Za-z_]\w*=\S+) and (\d+) more")


# ---------------------------------------------------------------------------
# Configuration files
# ---------------------------------------------------------------------------

def load(path):
    """A configuration with its includes added up, as signoff reads it."""
    try:
        config = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    merged = {}
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load(include).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise CrossingError(f"cannot write {value!r} as TOML")


def toml_table(header, entries):
    width = max(len(key) for key in entries)
    lines = [f"[[{header}]]"]
    lines += [f"{key:<{width}} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines)


def write_configuration(path, description, tables):
    rule = "# " + "-" * 75
    text = "\n".join([
        rule,
        f"# {path.name}    {description}",
        rule,
        "# Written by python3 -m tabard.crossings from signoff/tabard_therm.toml;",
        "# it is remade on each run, so edit tabard/crossings.py instead.",
        "",
        f"include = {toml_value(CONFIGURATION)}",
        "",
        "\n\n".join(toml_table(header, entries) for header, entries in tables),
        "",
    ])
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text(text)
    validate(path)


def validate(path):
    result = subprocess.run([SIGNOFF, "validate", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"signoff validate {path} failed:\n{result.stdout}{result.stderr}")


def sampled_benches(config):
    """Benches that carry at least one row with mismatch samples."""
    return {row["figure"].split(".")[0] for row in config.get("spec", []) if row.get("samples")}


# ---------------------------------------------------------------------------
# One crossing run
# ---------------------------------------------------------------------------

@dataclass
class Run:
    corner: str
    bench: str
    command: list = field(default_factory=list)
    figures: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    status: int = None
    sampled: bool = False
    missing: bool = False

    @property
    def result(self):
        if self.missing:
            return "missing"
        if self.status is None:
            return "not run"
        if self.status == 2 or any(note.startswith("SIGNOFF ERROR") for note in self.notes):
            return "error"
        if any(state in ("missed", "not measured") for _, state, _ in self.rows):
            return "missed"
        if self.status != 0:
            return "failed"
        if not self.figures:
            return "no figure"
        return "held" if self.rows else "no row"

    @property
    def passed(self):
        return self.result in ("held", "no row")


def read_output(run, text):
    prefix = f"{run.bench} {run.corner}: "
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off."):
            continue
        row = ROW.match(line)
        if row:
            run.rows.append((row.group(1), row.group(2), row.group(3).lstrip(" :")))
            continue
        if line.startswith(prefix):
            pieces = line[len(prefix):].split(", ")
            # signoff ends a long summary with "and N more"; those stay in the run's log
            more = MORE.fullmatch(pieces[-1])
            if more:
                pieces[-1] = more.group(1)
                run.notes.append(f"{more.group(2)} more figures in the run's log")
            if all(FIGURE.fullmatch(piece) for piece in pieces):
                run.figures += [FIGURE.fullmatch(piece).groups() for piece in pieces]
                continue
        run.notes.append(line)


def simulate(run):
    folder = CROSSINGS_FOLDER / "runs" / run.corner / run.bench
    run.command = [SIGNOFF, "sim", str(CROSSINGS_FILE), run.bench, "--corner", run.corner,
                   "-j", "1", "--out", str(folder)]
    if run.sampled:
        run.command += ["--samples", "0"]
    result = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True)
    run.status = result.returncode
    read_output(run, result.stdout + result.stderr)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(result.stdout + result.stderr)
    return run


# ---------------------------------------------------------------------------
# Crossing report
# ---------------------------------------------------------------------------

def cell(text):
    return text.replace("|", "\\|")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def report_line(run):
    figures = ", ".join(f"{name} = {value}" for name, value in run.figures) + \
        "".join(f"; {note}" for note in run.notes)
    if run.missing:
        figures = "bench not in the configuration"
    rows = "; ".join(f"{name} {state}: {detail}" for name, state, detail in run.rows)
    if not rows and run.sampled and not run.missing:
        rows = "rows with samples left out (--samples 0)"
    command = f"`{shlex.join(run.command)}`" if run.command else "none"
    return f"| {run.corner} | {run.bench} | {cell(figures)} | {cell(rows)} | {run.result} | {command} |"


def write_report(runs):
    lines = [
        "# Corner crossings",
        "",
        f"Each block's shortest bench at the crossing corners, from {commit()}.",
        "sar_core is simulated extracted from its layout, the other blocks from their schematics.",
        f"The configuration is {CROSSINGS_FILE}, which includes {CONFIGURATION}.",
        "Each line is reproduced from the project's root by its command.",
        "",
        "| Corner | Bench | Figures | Rows | Result | Command |",
        "|---|---|---|---|---|---|",
    ]
    lines += [report_line(run) for run in runs]
    (ROOT / CROSSINGS_REPORT).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# make crossings
# ---------------------------------------------------------------------------

def crossing_configuration():
    tables = [("corner", {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                          "temp": corner.temp, "res": corner.res, "cap": corner.cap})
              for corner in CROSSINGS]
    write_configuration(CROSSINGS_FILE, "corner crossings of the channel", tables)
    return load(CROSSINGS_FILE)


def crossings(corners, benches, jobs):
    config = crossing_configuration()
    configured = {bench["name"] for bench in config.get("bench", [])}
    sampled = sampled_benches(config)

    runs = [Run(corner, bench, sampled=bench in sampled, missing=bench not in configured)
            for corner in corners for bench in benches]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run) for run in runs if not run.missing]
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            print(f"{run.corner:<16} {run.bench:<18} {run.result}", flush=True)
    write_report(runs)

    missing = sorted({run.bench for run in runs if run.missing})
    failed = [run for run in runs if not run.missing and not run.passed]
    print(f"report: {CROSSINGS_REPORT}")
    if missing:
        print(f"crossings: benches missing from the configuration: {', '.join(missing)}",
              file=sys.stderr)
    for run in failed:
        print(f"crossings: {run.bench} at {run.corner}: {run.result}", file=sys.stderr)
    return 1 if missing or failed else 0


# ---------------------------------------------------------------------------
# make sweep-mismatch
# ---------------------------------------------------------------------------

def mismatch_configuration():
    config = load(CONFIGURATION)
    sweep = next((bench for bench in config.get("bench", []) if bench["name"] == "sweep"), None)
    if sweep is None:
        raise CrossingError(f"{CONFIGURATION} has no sweep bench")
    bench = {key: value for key, value in sweep.items() if key != "name"}
    tables = [("bench", {"name": MISMATCH_BENCH, **bench})]
    tables += [("spec", {"name": f"mismatch_{figure}",
                         "figure": f"{MISMATCH_BENCH}.{figure}",
                         "unit": MISMATCH_UNITS[figure],
                         "samples": len(SEEDS),
                         "stretch": True,
                         "about": f"Sweep figure {figure} at typical, fixed-seed mismatch, printed only"})
               for figure in MISMATCH_FIGURES]
    write_configuration(MISMATCH_FILE, "whole-circuit sweep with mismatch", tables)


def read_values(path):
    """Each sample's value of the mismatch rows, from signoff's values.csv."""
    values = {}
    try:
        with open(ROOT / path, newline="") as table:
            for line in csv.DictReader(table):
                match = re.fullmatch(r"tt sample (\d+)", line["where"])
                if match and line["row"].startswith("mismatch_"):
                    seed = int(match.group(1))
                    values.setdefault(seed, {})[line["row"][len("mismatch_"):]] = float(line["value"])
    except (OSError, KeyError, ValueError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    return values


def sweep_mismatch(jobs):
    mismatch_configuration()
    folder = MISMATCH_FOLDER / "run"
    command = [SIGNOFF, "sim", str(MISMATCH_FILE), MISMATCH_BENCH, "--corner", "tt",
               "--samples", str(len(SEEDS)), "-j", "1", "--out", str(folder)]
    environment = dict(os.environ, TABARD_SWEEP_JOBS=str(jobs))
    print(f"TABARD_SWEEP_JOBS={jobs} {shlex.join(command)}", flush=True)
    status = subprocess.run(command, cwd=ROOT, env=environment).returncode

    values = read_values(folder / "spec" / "values.csv")
    print()
    print(f"{'seed':>4}  " + "  ".join(f"{figure:>12}" for figure in MISMATCH_FIGURES))
    complete = True
    for seed in SEEDS:
        figures = values.get(seed, {})
        complete &= all(figure in figures for figure in MISMATCH_FIGURES)
        print(f"{seed:>4}  " + "  ".join(f"{figures[figure]:>12.4g}" if figure in figures
                                         else f"{'none':>12}" for figure in MISMATCH_FIGURES))
    if sorted(values) != list(SEEDS):
        print(f"sweep-mismatch: samples {sorted(values)} ran, not the seeds {list(SEEDS)}",
              file=sys.stderr)
        return 1
    if status != 0 or not complete:
        print(f"sweep-mismatch: signoff sim exited {status}, or a seed lacks a figure",
              file=sys.stderr)
        return 1
    return 0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def names(text):
    return [name for name in text.split(",") if name]


def main():
    parser = argparse.ArgumentParser(description="Corner crossings and mismatch sweep, outside CI.")
    modes = parser.add_subparsers(dest="mode", required=True)

    corners = modes.add_parser("corners", help="each bench at each crossing corner")
    corners.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once")
    corners.add_argument("--corner", type=names, default=[corner.name for corner in CROSSINGS],
                         help="crossing corners, with commas between them")
    corners.add_argument("--bench", type=names, default=list(BENCHES),
                         help="benches, with commas between them")

    mismatch = modes.add_parser("mismatch", help="whole-circuit sweep at tt for the fixed seeds")
    mismatch.add_argument("--jobs", type=int, default=2, help="conversions at once in each sample")

    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if arguments.mode == "corners":
            known = {corner.name for corner in CROSSINGS}
            unknown = [name for name in arguments.corner if name not in known]
            if unknown:
                parser.error(f"not a crossing corner: {', '.join(unknown)}")
            return crossings(arguments.corner, arguments.bench, arguments.jobs)
        return sweep_mismatch(arguments.jobs)
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
