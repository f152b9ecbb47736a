# ---------------------------------------------------------------------------
# stepcheck.py    whole-circuit runs at two transient step caps
# ---------------------------------------------------------------------------
"""Every whole-circuit run of CI at a 0.1 ns and at the adopted step cap.

The conversion bench at -40, 27 and 125 C at each corner is the sweep's run
there, and conversion12 runs at each corner's own temperature. A pair holds
when both caps give the same code, code errors within 0.05 LSB and
comparator decision times within 0.5 ns, one step of the adopted cap.
"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tabard.sweep import parse_figures

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIGURATION = "signoff/tabard_therm.toml"
FOLDER = Path("build/step_check")
REPORT = FOLDER / "step_check.md"

REFERENCE_CAP = "0.1n"
ADOPTED_CAP   = "0.5n"
CORNERS       = ("tt", "ss_cold", "ff_hot")
TEMPERATURES  = (-40, 27, 125)
ERROR_LSB     = 0.05
DECISION_NS   = 0.5

NEEDED = ("code", "code_error_lsb", "conv_time_us", "cmp_decision_ns")


class StepCheckError(RuntimeError):
    """A run that did not give its figures."""


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    temperature: int | None
    cap: str

    @property
    def name(self):
        where = self.corner if self.temperature is None else f"{self.corner}_{self.temperature:+d}C"
        return f"{self.bench}_{where}_{self.cap}"

    def command(self):
        command = [SIGNOFF, "sim", CONFIGURATION, self.bench, "--corner", self.corner,
                   "--at", f"step_cap={self.cap}", "-j", "1", "--out", str(FOLDER / self.name)]
        if self.temperature is not None:
            command[6:6] = ["--at", f"temp={self.temperature}"]
        return command


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def planned_runs(corners):
    runs = []
    for cap in (REFERENCE_CAP, ADOPTED_CAP):
        for corner in corners:
            runs += [Run("conversion", corner, temperature, cap) for temperature in TEMPERATURES]
            runs.append(Run("conversion12", corner, None, cap))
    return runs


def execute(run):
    started = time.monotonic()
    result = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    logs = sorted((ROOT / FOLDER / run.name / "spec" / run.bench).glob("*/run.log"))
    if len(logs) != 1:
        raise StepCheckError(f"{run.name}: expected one run log, found {len(logs)} "
                             f"(signoff said: {result.stdout.strip()[-300:]})")
    figures = parse_figures(logs[0].read_text())
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise StepCheckError(f"{run.name}: no {', '.join(missing)} in {logs[0]}")
    return figures, seconds


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(results, corners):
    lines = [
        "| Bench | Corner | Temperature | Code 0.1 ns | Code 0.5 ns | Error 0.1 ns | "
        "Error 0.5 ns | Decision 0.1 ns | Decision 0.5 ns | Time 0.1 ns | Time 0.5 ns | "
        "Run 0.1 ns | Run 0.5 ns | Holds |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = 0
    for reference in planned_runs(corners):
        if reference.cap != REFERENCE_CAP:
            continue
        adopted = Run(reference.bench, reference.corner, reference.temperature, ADOPTED_CAP)
        (slow, slow_seconds), (fast, fast_seconds) = results[reference], results[adopted]
        holds = (slow["code"] == fast["code"]
                 and abs(slow["code_error_lsb"] - fast["code_error_lsb"]) <= ERROR_LSB
                 and abs(slow["cmp_decision_ns"] - fast["cmp_decision_ns"]) <= DECISION_NS)
        failures += not holds
        temperature = "corner" if reference.temperature is None else f"{reference.temperature} C"
        lines.append(
            f"| {reference.bench} | {reference.corner} | {temperature} | {slow['code']:.0f} | "
            f"{fast['code']:.0f} | {slow['code_error_lsb']:.4f} | {fast['code_error_lsb']:.4f} | "
            f"{slow['cmp_decision_ns']:.2f} ns | {fast['cmp_decision_ns']:.2f} ns | "
            f"{slow['conv_time_us']:.4f} us | {fast['conv_time_us']:.4f} us | "
            f"{slow_seconds / 60:.1f} min | {fast_seconds / 60:.1f} min | {'yes' if holds else 'no'} |")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="only this corner (repeat for more)")
    arguments = parser.parse_args()
    corners = tuple(arguments.corner or CORNERS)
    runs = planned_runs(corners)
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)

    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(execute, run): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except StepCheckError as error:
                errors.append(str(error))
    if errors:
        for error in errors:
            print(f"stepcheck: {error}", file=sys.stderr)
        return 1

    lines, failures = compare(results, corners)
    commands = [" ".join(run.command()) for run in runs]
    text = "\n".join(lines + ["", "Commands, from the project's root:", ""]
                     + [f"    {command}" for command in commands]) + "\n"
    (ROOT / REPORT).write_text(text)
    print(text)
    print(f"{len(lines) - 2 - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
