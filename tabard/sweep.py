# ---------------------------------------------------------------------------
# sweep.py    whole channel over die temperature
# ---------------------------------------------------------------------------
"""Whole-circuit conversions at several die temperatures.

As the sweep bench (no arguments) it converts at -40, 27 and 125 C at the
corner that signoff gives through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and
runs the model there with parameters from its own block runs at that corner.
With --map it converts at typical every 15 C and writes the code map, and
with --convert it converts once at typical and 27 C.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tabard import codemap, model

ROOT = Path(__file__).resolve().parent.parent
SWEEP_TEMPERATURES = (-40.0, 27.0, 125.0)
MAP_TEMPERATURES = tuple(float(t) for t in range(-40, 126, 15))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SPICEINIT = model.SPICEINIT
NEEDED = ("code", "conv_time_us", "ain_v", "code_error_lsb")


class SweepError(RuntimeError):
    """A conversion that did not run or printed no code."""


# ---------------------------------------------------------------------------
# One conversion
# ---------------------------------------------------------------------------

def deck_text(header, netlist, temperature):
    return "\n".join([
        f"sweep: whole channel at {temperature:g} C",
        f".include {header}",
        f".temp {temperature:g}",
        f".include {netlist}",
        f".include {ROOT / 'ip' / 'tabard_therm.spice'}",
        ".param fclk = 8meg",
        f".include {ROOT / 'bench' / 'whole_circuit.spice'}",
        ".end",
        "",
    ])


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def convert(header, netlist, temperature, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(deck_text(header, netlist, temperature))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed at {temperature:g} C, see {folder / 'run.log'}")
    reported = [float(value) for value in re.findall(r"TEMP\s*=\s*([-+0-9.eE]+)", log)]
    if not reported or any(abs(value - temperature) > 1e-6 for value in reported):
        raise SweepError(f"the run at {temperature:g} C did not report that temperature")
    figures = parse_figures(result.stdout)
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise SweepError(f"the run at {temperature:g} C printed no {', '.join(missing)}")
    return figures


def convert_all(header, netlist, temperatures, folder, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {t: pool.submit(convert, header, netlist, t, folder / f"temp_{t:g}")
                   for t in temperatures}
        return {t: future.result() for t, future in futures.items()}


# ---------------------------------------------------------------------------
# Sweep bench
# ---------------------------------------------------------------------------

def sweep_figures(results, code_map):
    codes = {t: figures["code"] for t, figures in results.items()}
    corrected, raw = codemap.temperature_errors(code_map, codes)
    cold, hot = min(codes), max(codes)
    return {
        "code_cold": codes[cold],
        "code_room": codes[27.0],
        "code_hot": codes[hot],
        "temp_error_cold_c": corrected[cold],
        "temp_error_hot_c": corrected[hot],
        "temp_error_c": codemap.worst(corrected),
        "raw_error_c": codemap.worst(raw),
        "slope_lsb_per_c": codemap.least_slope(codes),
        "slope_local_lsb_per_c": codemap.least_end_slope(codes),
        "code_min": min(codes.values()),
        "code_max": max(codes.values()),
        "ain_cold_v": results[cold]["ain_v"],
        "ain_hot_v": results[hot]["ain_v"],
        "sweep_code_error_lsb": max(figures["code_error_lsb"] for figures in results.values()),
    }


def temperature_label(temperature):
    return {-40.0: "cold", 27.0: "room", 125.0: "hot"}[temperature]


def agreement(results, model_results):
    """Largest |model code - transistor code| over the sweep's temperatures."""
    missing = [t for t in results if t not in model_results]
    if missing:
        raise SweepError(f"the model gave no code at {missing[0]:g} C")
    return max(abs(model_results[t][0] - results[t]["code"]) for t in results)


def bench_jobs():
    """Conversions at once, two unless TABARD_SWEEP_JOBS says otherwise.

    A whole-circuit run takes about 1.5 GB, so three sweeps of three runs
    each beside the other benches ran the machine out of memory.
    """
    text = os.environ.get("TABARD_SWEEP_JOBS", "2")
    try:
        jobs = int(text)
    except ValueError as error:
        raise SweepError(f"TABARD_SWEEP_JOBS must be a whole number, not {text!r}") from error
    if jobs < 1:
        raise SweepError(f"TABARD_SWEEP_JOBS must be at least 1, not {jobs}")
    return jobs


def bench():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SweepError(f"{error.args[0]} is not set: run the sweep through signoff") from error
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SweepError("SIGNOFF_VDD is not set to a number: run the sweep through signoff") from error
    code_map = codemap.load()

    # the model's block runs go beside the conversions
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        modelled = pool.submit(model.corner_model, header, netlist, folder / "model",
                               SWEEP_TEMPERATURES, vdd)
        results = convert_all(header, netlist, SWEEP_TEMPERATURES, folder, bench_jobs())
        _, _, model_results = modelled.result()

    for name, value in sweep_figures(results, code_map).items():
        print(f"{name} = {value:.6g}")
    for t in SWEEP_TEMPERATURES:
        print(f"model_code_{temperature_label(t)} = {model_results[t][0]}")
    print(f"model_agree_lsb = {agreement(results, model_results):.6g}")


# ---------------------------------------------------------------------------
# Code map at typical
# ---------------------------------------------------------------------------

def configuration():
    return tomllib.loads((ROOT / "signoff" / "tabard_therm.toml").read_text())


def typical_netlist(folder, config):
    """The cells of signoff/tabard_therm.toml in one file, as the sweep gets them."""
    parts = []
    for cell in config["cell"]:
        files = cell.get("schematic") or cell.get("netlist")
        for name in [files] if isinstance(files, str) else files:
            parts.append((ROOT / name).read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def typical_header(folder, config):
    """The typical corner with the simulator options of signoff/tabard_therm.toml."""
    options = config.get("spice", {}).get("options", "")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    path = folder / "header.spice"
    path.write_text(f".lib {library} tt\n.option seed=1 {options}\n.param vdd=1.8\n")
    return path


def make_map(jobs):
    folder = ROOT / "build" / "code_map"
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration()
    results = convert_all(typical_header(folder, config), typical_netlist(folder, config),
                          MAP_TEMPERATURES + (27.0,), folder, jobs)
    points = [(t, results[t]["code"]) for t in MAP_TEMPERATURES]
    code_map = codemap.fit(points, code27=results[27.0]["code"])
    codemap.save(code_map, points, codemap.MAP_FILE,
                 generator="make code-map (python3 -m tabard.sweep --map)",
                 run="whole circuit, schematic, tt, 1.8 V, 8 MHz, every 15 C from -40 to 125 C, and 27 C")
    for t in sorted(results):
        print(f"{t:6.0f} C  code {results[t]['code']:5.0f}  ain {results[t]['ain_v']:.4f} V")
    print(f"map: T = {code_map.a0:.4f} + {code_map.a1:.6f} c + {code_map.a2:.4e} c^2, "
          f"code at 27 C {code_map.code27:.0f}")


def convert_once():
    folder = ROOT / "build" / "convert"
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration()
    figures = convert(typical_header(folder, config), typical_netlist(folder, config), 27.0,
                      folder / "temp_27")
    code_map = codemap.load()
    print(f"code = {figures['code']:.0f}")
    print(f"temperature_c = {code_map.temperature(figures['code']):.2f}")
    print(f"ain_v = {figures['ain_v']:.4f}")
    print(f"conv_time_us = {figures['conv_time_us']:.4f}")
    print(f"run: whole circuit, schematic, tt, 1.8 V, 27 C, 8 MHz, in {folder / 'temp_27'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--map", action="store_true", help="fit and write the code map at typical")
    parser.add_argument("--convert", action="store_true", help="one conversion at typical and 27 C")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    arguments = parser.parse_args()
    try:
        if arguments.map:
            make_map(arguments.jobs)
        elif arguments.convert:
            convert_once()
        else:
            bench()
    except (SweepError, model.ModelError, codemap.MapError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
