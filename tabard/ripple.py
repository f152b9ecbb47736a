# ---------------------------------------------------------------------------
# ripple.py    whole conversions with supply ripple, outside CI
# ---------------------------------------------------------------------------
"""Whole-circuit conversions with sine ripple on vdda and vddd.

`make ripple` runs this without arguments: it writes a configuration under
build/ripple that includes signoff/tabard_therm.toml, and through signoff
runs the supply_ripple bench and this script's conversions (--bench) at tt
(27 C) and ff_hot (125 C). Each conversion's code is set beside the code
without ripple and beside the small-signal bench's error at that frequency.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from tabard import crossings, sweep

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

AMPLITUDE   = 0.020                     # V, on vdda and vddd alike
FREQUENCIES = (0.3e6, 1e6, 2e6)         # Hz
PHASES      = (0.0, 90.0, 180.0, 270.0)  # deg at the start edge
CORNERS     = (("tt", "room"), ("ff_hot", "hot"))
FCLK        = 8e6

FOLDER        = Path("build/ripple")
CONFIGURATION = FOLDER / "tabard_therm_ripple.toml"
REPORT        = FOLDER / "ripple.md"

SUPPLY_LINES = {
    "Vdda_src vdda_src 0     {vdd}": "Vdda_src vdda_src 0     SIN({{vdd}} {amp:g} {freq:g} 0 0 {phase:.6g})",
    "Vddd_src vddd_src 0     {vdd}": "Vddd_src vddd_src 0     SIN({{vdd}} {amp:g} {freq:g} 0 0 {phase:.6g})",
}


class RippleError(RuntimeError):
    """A run that did not give its code or its prediction."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def start_time(fclk=FCLK):
    """The start edge of bench/whole_circuit.spice: t_en + t_wake + 2.5 periods."""
    return 100e-9 + 2e-6 + 2.5 / fclk


def source_phase(freq, phase, fclk=FCLK):
    """The SIN source's phase at t = 0 that puts `phase` at the start edge."""
    return (phase - 360.0 * freq * start_time(fclk)) % 360.0


def rippled_circuit(freq, phase):
    text = (ROOT / "bench" / "whole_circuit.spice").read_text()
    for line, rippled in SUPPLY_LINES.items():
        if text.count(line) != 1:
            raise RippleError(f"bench/whole_circuit.spice no longer holds the line {line!r} once")
        if freq:
            text = text.replace(line, rippled.format(amp=AMPLITUDE, freq=freq,
                                                     phase=source_phase(freq, phase)))
    return text


def deck_text(header, netlist, circuit, temperature):
    return "\n".join([
        f"ripple: whole channel at {temperature:g} C",
        f".include {header}",
        f".temp {temperature:g}",
        f".include {netlist}",
        f".include {ROOT / 'ip' / 'tabard_therm.spice'}",
        f".param fclk = {FCLK:g}",
        f".include {circuit}",
        ".end",
        "",
    ])


def convert(header, netlist, temperature, freq, phase, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sweep.SPICEINIT)
    circuit = folder / "circuit.spice"
    circuit.write_text(rippled_circuit(freq, phase))
    deck = folder / "run.sp"
    deck.write_text(deck_text(header, netlist, circuit, temperature))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RippleError(f"ngspice failed, see {folder / 'run.log'}")
    figures = sweep.parse_figures(result.stdout)
    if "code" not in figures:
        raise RippleError(f"no code printed, see {folder / 'run.log'}")
    return figures["code"]


# ---------------------------------------------------------------------------
# Bench, through signoff
# ---------------------------------------------------------------------------

def bench(jobs):
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise RippleError("run through signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST, "
                          "SIGNOFF_DIR and SIGNOFF_TEMP are needed") from error
    cases = [(0.0, 0.0)] + [(f, p) for f in FREQUENCIES for p in PHASES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(convert, header, netlist, temperature, *case,
                                     folder / f"f{case[0] / 1e3:g}k_p{case[1]:g}")
                   for case in cases}
        codes = {case: future.result() for case, future in futures.items()}
    print(f"code_still = {codes[(0.0, 0.0)]:g}")
    for f, p in cases[1:]:
        print(f"code_{f / 1e3:g}k_{p:g} = {codes[(f, p)]:g}")


# ---------------------------------------------------------------------------
# Runs and report
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def write_configuration():
    rule = "# " + "-" * 75
    text = "\n".join([
        rule,
        f"# {CONFIGURATION.name}    whole conversions with supply ripple",
        rule,
        "# Written by python3 -m tabard.ripple; it is remade on each run.",
        "",
        'include = "signoff/tabard_therm.toml"',
        "",
        "[[bench]]",
        'name    = "ripple_conversion"',
        'command = "python3 -m tabard.ripple --bench"',
        'cell    = ["bridge", "gain_network", "opamp", "bias", "sar_core", "sar_logic"]',
        "minutes = 120",
        "",
    ])
    (ROOT / CONFIGURATION).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIGURATION).write_text(text)


def run_signoff(bench_name, corner, jobs):
    out = FOLDER / "runs" / corner / bench_name
    command = [SIGNOFF, "sim", str(CONFIGURATION), bench_name, "--corner", corner,
               "-j", "1", "--out", str(out)]
    environment = dict(os.environ, TABARD_RIPPLE_JOBS=str(jobs))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RippleError(f"{' '.join(command)} failed, see {out / 'sim.log'}")
    return out


def printed(folder, name):
    """Figures printed as name = value in the logs under folder."""
    figures = {}
    for log in sorted((ROOT / folder).rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    if not figures:
        raise RippleError(f"no figures under {folder} for {name}")
    return figures


def small_signal(folder, label):
    """Error per volt against frequency from the supply bench's wrdata file."""
    files = list((ROOT / folder).rglob(f"ripple_{label}.txt"))
    if len(files) != 1:
        raise RippleError(f"expected one ripple_{label}.txt under {folder}, found {len(files)}")
    points = []
    for line in files[0].read_text().split("\n"):
        fields = line.split()
        if len(fields) >= 2:
            points.append((float(fields[0]), float(fields[1])))
    if len(points) < 2:
        raise RippleError(f"{files[0]} holds no curve")
    return points


def interpolate(points, freq):
    for (f0, e0), (f1, e1) in zip(points, points[1:]):
        if f0 <= freq <= f1:
            x = (math.log(freq) - math.log(f0)) / (math.log(f1) - math.log(f0))
            return e0 + x * (e1 - e0)
    raise RippleError(f"{freq:g} Hz lies outside the supply bench's sweep")


def corner_lines(corner, label, codes, points, vdd):
    lsb_mv = 1e3 * vdd / 1024
    still = codes["code_still"]
    lines = [f"| {corner} | none | | {still:g} | | |"]
    for f in FREQUENCIES:
        predicted = interpolate(points, f) * AMPLITUDE * 1e3 / lsb_mv
        shifts = []
        for p in PHASES:
            code = codes[f"code_{f / 1e3:g}k_{p:g}"]
            shifts.append(code - still)
            lines.append(f"| {corner} | {f / 1e6:g} MHz | {p:g} | {code:g} | {code - still:+g} | |")
        worst = max(abs(s) for s in shifts)
        lines.append(f"| {corner} | {f / 1e6:g} MHz | worst | | {worst:g} | {predicted:.2f} |")
    return lines


def run_all(jobs):
    write_configuration()
    lines = [
        "# Whole conversions with supply ripple",
        "",
        f"From {crossings.commit()}, by `make ripple`: 20 mV of sine on vdda and vddd, four phases",
        "at the start edge, 8 MHz, sar_core extracted and the other blocks from their",
        f"schematics; configuration {CONFIGURATION}. The prediction is the supply_ripple",
        "bench's error per volt at that frequency and temperature times 20 mV, in LSB.",
        "",
        "| Corner | Ripple | Phase (deg) | Code | Shift (LSB) | Prediction (LSB) |",
        "|---|---|---|---|---|---|",
    ]
    # the two corners run side by side, each with its own conversions at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=2 * len(CORNERS)) as pool:
        supplies = {corner: pool.submit(run_signoff, "supply_ripple", corner, 1)
                    for corner, _ in CORNERS}
        conversions = {corner: pool.submit(run_signoff, "ripple_conversion", corner, jobs)
                       for corner, _ in CORNERS}
        for corner, label in CORNERS:
            figures = printed(conversions[corner].result(), "ripple_conversion")
            vdd = {"tt": 1.8, "ff_hot": 1.9}[corner]
            lines += corner_lines(corner, label, figures,
                                  small_signal(supplies[corner].result(), label), vdd)
    text = "\n".join(lines) + "\n"
    (ROOT / REPORT).write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="store_true", help="the conversions at one corner, under signoff")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args()
    jobs = arguments.jobs or int(os.environ.get("TABARD_RIPPLE_JOBS", "2"))
    try:
        if arguments.bench:
            bench(jobs)
        else:
            run_all(jobs)
    except (RippleError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
