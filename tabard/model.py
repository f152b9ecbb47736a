# ---------------------------------------------------------------------------
# model.py    model parameters from block runs, and model sweeps
# ---------------------------------------------------------------------------
"""The real-number model of the channel, fitted to block runs at one corner.

As the model bench (no arguments) it runs bench/model_blocks.spice at the
corner that signoff gives, fits the model's parameters, runs the model in
Icarus from -40 to 125 C in 5 C steps and prints the model's figures. With
--sweep it runs that bench at every corner through signoff and writes the
table of codes and corrected errors, build/model_sweep/model_sweep.md.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from tabard import codemap

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "tabard_therm_model.sv"
MODEL_BENCH = ROOT / "bench" / "model_tb.sv"
BLOCKS_DECK = ROOT / "bench" / "model_blocks.spice"

T_REF = 27.0
BLOCK_TEMPERATURES = (27.0, -40.0, 125.0)       # comparator, 27 C first
LADDER_TEMPERATURES = (27.0,)
FRONT_STEP = 55
FRONT_TEMPERATURES = tuple(float(t) for t in range(-40, 126, FRONT_STEP))
STEP_TEMPERATURES = tuple(float(t) for t in range(-40, 126, 5))
FRONT_COLUMNS = ("v(vdda)", "v(vss)", "v(vtop)", "v(bp)", "v(bn)", "v(sum_p)", "v(sum_n)",
                 "v(ain)", "v(xgain.mid)", "i(vprobe_top)", "i(vprobe_p)", "i(vprobe_n)",
                 "i(vprobe_fb)")
LADDER_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512)
PROBE_STEP = 10e-3

# Offset search on one 160 uV grid: ain - vdac over +-10.24 mV at 27 C,
# then +-1.28 mV about that offset at the ends, and +-40.96 mV again where a
# result lands on a window's edge. Then the transient step cap, which gave
# the same offsets as 0.1 ns at the three corners, and the length by which
# the decision must have latched; each run stops at the latch, 25 to 65 ns
# after cmp_clk rises at 2 ns.
SEARCH_HALF = 10.24e-3
SEARCH_STEPS = 7
TRACK_HALF = 1.28e-3
TRACK_STEPS = 4
WIDE_HALF = 40.96e-3
WIDE_STEPS = 9
SEARCH_STEP_CAP = "0.25n"
SEARCH_STOP = "100n"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class ModelError(RuntimeError):
    """A block run or a model run that did not give what the model needs."""


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

@dataclass
class BlockRuns:
    temperatures: numpy.ndarray
    front: list                                   # two {column: array}, probe at 0 and stepped
    ladder: dict = field(default_factory=dict)    # (temperature, code) -> vdac / vdda
    comparator: dict = field(default_factory=dict)  # temperature -> (code, low, high)
    brackets: dict = field(default_factory=dict)    # temperature -> (low, high) searched


def latch_probes(netlist):
    """The StrongARM's outputs, as the extracted or the schematic core names them."""
    text = Path(netlist).read_text()
    flat = "xcore.xcomparator_o1" if "xcomparator_o1" in text else "xcore.xcomparator.o1"
    return flat, flat[:-1] + "2"


def blocks_deck_text(header, netlist):
    body = BLOCKS_DECK.read_text()
    o1, o2 = latch_probes(netlist)
    settings = "\n".join([
        ".control",
        f"set model_temperatures = ( {' '.join(f'{t:g}' for t in BLOCK_TEMPERATURES)} )",
        f"set model_front_step = {FRONT_STEP}",
        f"set model_search_half = {SEARCH_HALF:g}",
        f"set model_search_steps = {SEARCH_STEPS}",
        f"set model_track_half = {TRACK_HALF:g}",
        f"set model_track_steps = {TRACK_STEPS}",
        f"set model_wide_half = {WIDE_HALF:g}",
        f"set model_wide_steps = {WIDE_STEPS}",
        f"set model_ladder_temperatures = ( {' '.join(f'{t:g}' for t in LADDER_TEMPERATURES)} )",
        f"set model_step = {SEARCH_STEP_CAP}",
        f"set model_stop = {SEARCH_STOP}",
        f"set model_o1 = {o1}",
        f"set model_o2 = {o2}",
    ])
    if body.count(".control") != 1:
        raise ModelError(f"{BLOCKS_DECK} must hold one .control section")
    body = body.replace(".control", settings, 1)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return "\n".join(["model blocks: front end, ladder and comparator",
                      f".include {header}", f".include {netlist}", f".include {library}",
                      body, ".end", ""])


def read_columns(path):
    """A wrdata file with vector names: {name: array}."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise ModelError(f"{path} holds no data")
    names = [name.lower() for name in rows[0]]
    try:
        values = numpy.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise ModelError(f"{path} holds a line that is not numbers: {error}") from error
    if values.shape[1] != len(names):
        raise ModelError(f"{path} has {values.shape[1]} columns under {len(names)} names")
    return dict(zip(names, values.T))


def parse_blocks(folder, log):
    front = []
    for step in (0, 1):
        columns = read_columns(folder / f"front_{step}")
        missing = [name for name in ("temp-sweep",) + FRONT_COLUMNS if name not in columns]
        if missing:
            raise ModelError(f"front_{step} lacks {', '.join(missing)}")
        front.append(columns)
    temperatures = front[0]["temp-sweep"]
    expected = numpy.array(FRONT_TEMPERATURES)
    if len(temperatures) != len(expected) or numpy.max(numpy.abs(temperatures - expected)) > 1e-6:
        raise ModelError(f"the front end's sweep is not -40 to 125 C in {FRONT_STEP} C steps")

    runs = BlockRuns(temperatures=temperatures, front=front)
    for line in log.splitlines():
        words = line.strip().strip('"').split()
        if len(words) == 4 and words[0] == "ladder":
            runs.ladder[(float(words[1]), int(words[2]))] = float(words[3])
        elif len(words) == 4 and words[0] == "search":
            # the last window searched at a temperature
            runs.brackets[float(words[1])] = (float(words[2]), float(words[3]))
        elif len(words) == 5 and words[0] == "comparator":
            runs.comparator[float(words[1])] = (int(float(words[2])), float(words[3]),
                                                float(words[4]))

    missing = [(t, c) for t in LADDER_TEMPERATURES for c in LADDER_CODES if (t, c) not in runs.ladder]
    if missing:
        raise ModelError(f"no ladder level at {missing[0][0]:g} C, code {missing[0][1]}")
    for temperature in BLOCK_TEMPERATURES:
        if temperature not in runs.comparator or temperature not in runs.brackets:
            raise ModelError(f"no comparator offset at {temperature:g} C")
        _, low, high = runs.comparator[temperature]
        first, last = runs.brackets[temperature]
        margin = (last - first) * 1e-6
        if low <= first + margin or high >= last - margin:
            raise ModelError(f"the comparator offset at {temperature:g} C is outside the "
                             f"search range {first * 1e3:g} to {last * 1e3:g} mV")
    return runs


def run_blocks(header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "blocks.sp"
    deck.write_text(blocks_deck_text(header, netlist))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "blocks.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise ModelError(f"the block runs failed, see {folder / 'blocks.log'}")
    return parse_blocks(folder, result.stdout)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def quadratic(temperatures, values):
    """R(T) = R27 (1 + tc1 dT + tc2 dT^2): returns R27, tc1, tc2."""
    second, first, constant = numpy.polyfit(temperatures - T_REF, values, 2)
    return constant, first / constant, second / constant


def fit_parameters(runs):
    temperatures = runs.temperatures
    front, stepped = runs.front

    def node(columns, name):
        return columns[f"v({name})"] - columns["v(vss)"]

    # gain network, from the probe currents at zero step
    sum_p, sum_n, ain = node(front, "sum_p"), node(front, "sum_n"), node(front, "ain")
    vtop, bp, bn = node(front, "vtop"), node(front, "bp"), node(front, "bn")
    mid = node(front, "xgain.mid")
    current_top = front["i(vprobe_top)"]
    current_p = front["i(vprobe_p)"]
    current_n = front["i(vprobe_n)"]
    current_fb = front["i(vprobe_fb)"]
    gain_resistors = {
        "R1_P27": (bp - sum_p) / current_p,
        "R1_N27": (bn - sum_n) / current_n,
        "R2_27": (ain - sum_n) / current_fb,
        "R_TAP_TOP27": (vtop - mid) / current_top,
        "R_TAP_BOTTOM27": mid / (current_top + current_p),
        "R_TWIN27": (sum_p - mid) / current_p,
    }

    # half bridges: node = ratio vtop - source resistance current, at two probe steps
    arms = {}
    for half, name in (("P", "bp"), ("N", "bn")):
        probe_current = f"i(vprobe_{half.lower()})"
        ratio = numpy.empty_like(temperatures)
        source = numpy.empty_like(temperatures)
        for index in range(len(temperatures)):
            matrix = numpy.array([[node(columns, "vtop")[index], -columns[probe_current][index]]
                                  for columns in (front, stepped)])
            levels = numpy.array([node(columns, name)[index] for columns in (front, stepped)])
            ratio[index], source[index] = numpy.linalg.solve(matrix, levels)
        top, bottom = source / ratio, source / (1.0 - ratio)
        if half == "P":
            arms["HIGH_P"], arms["GENERIC_P"] = top, bottom
        else:
            arms["GENERIC_N"], arms["HIGH_N"] = top, bottom

    parameters = {}
    for name, values in arms.items():
        r27, tc1, tc2 = quadratic(temperatures, values)
        parameters[f"R_{name}27"] = r27
        parameters[f"TC1_{name}"] = tc1
        parameters[f"TC2_{name}"] = tc2

    supply = node(front, "vdda")
    top_ratio, top_ratio_tc = numpy.polyfit(temperatures - T_REF, vtop / supply, 1)[::-1]
    parameters["TOP_RATIO"] = top_ratio
    parameters["TOP_RATIO_TC"] = top_ratio_tc

    # one temperature law for the gain network, all of one resistor type
    normalised = []
    for name, values in gain_resistors.items():
        r27, _, _ = quadratic(temperatures, values)
        parameters[name] = r27
        normalised.append(values / r27)
    _, tc1, tc2 = quadratic(temperatures, numpy.mean(normalised, axis=0))
    parameters["TC1_GAIN"] = tc1
    parameters["TC2_GAIN"] = tc2

    # op-amp offset as sum_p - sum_n, finite gain included
    second, first, constant = numpy.polyfit(temperatures - T_REF, sum_p - sum_n, 2)
    parameters["OPAMP_VOS0"] = constant
    parameters["OPAMP_VOS1"] = first
    parameters["OPAMP_VOS2"] = second

    # Ladder levels at 27 C. Read at -40, 27 and 125 C at tt, the level of
    # code 511 moved by 0.07 LSB at most, so their drift is left out.
    zero = numpy.mean([runs.ladder[(t, 0)] for t in LADDER_TEMPERATURES])
    parameters["LADDER_ZERO"] = zero
    for bit in range(9, -1, -1):
        parameters[f"WEIGHT_{bit}"] = numpy.mean(
            [runs.ladder[(t, 1 << bit)] for t in LADDER_TEMPERATURES]) - zero

    # comparator offset through its three temperatures
    block = numpy.array(BLOCK_TEMPERATURES) - T_REF
    offsets = numpy.array([sum(runs.comparator[t][1:]) / 2 for t in BLOCK_TEMPERATURES])
    second, first, constant = numpy.polyfit(block, offsets, 2)
    parameters["CMP_VOS0"] = constant
    parameters["CMP_VOS1"] = first
    parameters["CMP_VOS2"] = second

    for name, value in parameters.items():
        if not numpy.isfinite(value):
            raise ModelError(f"the fit gave {name} = {value}")
    return {name: float(value) for name, value in parameters.items()}


def write_parameters(parameters, path, run):
    lines = [f"// generated by tabard/model.py from {run}; do not edit"]
    for name, value in parameters.items():
        lines.append(f"    defparam model.analog.{name:<16} = {value:.12e};")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def run_model(parameters, folder, temperatures, vdd, run):
    """Model codes and ain / vdd at each temperature: {temperature: (code, ratio)}."""
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, folder / "model_parameters.svh", run)
    conditions = [f"vdd {vdd:.6f}"] + [f"temperature {t:.3f}" for t in temperatures]
    (folder / "model_conditions.txt").write_text("\n".join(conditions) + "\n")
    image = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                               str(MODEL_SOURCE), str(MODEL_BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                            text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run failed, see {folder / 'model.log'}")
    codes = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "model":
            codes[float(words[1])] = (int(words[2]), float(words[3]))
    missing = [t for t in temperatures if t not in codes]
    if missing:
        raise ModelError(f"the model gave no code at {missing[0]:g} C")
    return codes


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def model_figures(runs, results, code_map):
    """Figures of one corner from the model's codes over the 5 C steps and 27 C."""
    codes = {t: results[t][0] for t in results}
    steps = sorted(t for t in codes if t in STEP_TEMPERATURES)
    slopes = [(codes[high] - codes[low]) / (high - low) for low, high in zip(steps, steps[1:])]
    corrected, _ = codemap.temperature_errors(code_map, codes)

    # the model's amplifier against the front end's own DC at the 5 C points
    front = runs.front[0]
    measured = (front["v(ain)"] - front["v(vss)"]) / (front["v(vdda)"] - front["v(vss)"])
    fit_error = max(abs(results[t][1] - ratio) * 1024
                    for t, ratio in zip(runs.temperatures, measured))
    return {
        "model_slope_lsb_per_c": min(slopes),
        "model_code_min": min(codes[t] for t in steps),
        "model_code_max": max(codes[t] for t in steps),
        "model_temp_error_c": max(abs(corrected[t]) for t in steps),
        "model_fit_error_lsb": fit_error,
    }


def corner_model(header, netlist, folder, temperatures, vdd):
    """Block runs, fit and model run at one corner."""
    runs = run_blocks(header, netlist, folder)
    parameters = fit_parameters(runs)
    results = run_model(parameters, folder, temperatures, vdd,
                        run=f"the block runs in {folder}")
    return runs, parameters, results


def bench():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set: run the model bench through signoff") from error
    code_map = codemap.load()
    temperatures = sorted(set(STEP_TEMPERATURES) | {T_REF})
    runs, parameters, results = corner_model(header, netlist, folder, temperatures, vdd)
    with open(folder / "model_codes.txt", "w") as table:
        for t in temperatures:
            table.write(f"{t:7.2f} {results[t][0]:5d} {results[t][1]:.9f}\n")
    for name, value in model_figures(runs, results, code_map).items():
        print(f"{name} = {value:.6g}")
    print(f"model_comparator_offset_mv = {parameters['CMP_VOS0'] * 1e3:.6g}")
    print(f"model_opamp_offset_mv = {parameters['OPAMP_VOS0'] * 1e3:.6g}")


# ---------------------------------------------------------------------------
# Sweep at every corner
# ---------------------------------------------------------------------------

SWEEP_FOLDER = ROOT / "build" / "model_sweep"
CONFIGURATION = "signoff/tabard_therm.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")


def read_codes(path):
    """A model_codes.txt table: {temperature: code}."""
    codes = {}
    try:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if len(words) != 3:
                raise ModelError(f"{path} holds a line that is not temperature, code and ratio")
            codes[float(words[0])] = int(words[1])
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if T_REF not in codes or not all(t in codes for t in STEP_TEMPERATURES):
        raise ModelError(f"{path} lacks a temperature of the 5 C steps or 27 C")
    return codes


def sweep(jobs):
    """One signoff run at every corner, since each run empties its folder."""
    log = SWEEP_FOLDER.with_suffix(".log")
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIGURATION, "model",
               "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(jobs),
               "--out", str(SWEEP_FOLDER)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model bench failed, see {log}")
    code_map = codemap.load()
    tables = {corner: read_codes(SWEEP_FOLDER / "spec" / "model" / corner / "model_codes.txt")
              for corner in CORNERS}
    errors = {corner: codemap.temperature_errors(code_map, codes)[0]
              for corner, codes in tables.items()}

    lines = [
        "# Model sweep",
        "",
        "The model's code and its error after the one-point correction at each corner,",
        "with parameters from the model bench's own block runs there (`make model-sweep`,",
        f"`{CONFIGURATION}`, sar_core extracted, the other blocks schematic).",
        "",
        "| Temperature | " + " | ".join(f"Code {c} | Error {c}" for c in CORNERS) + " |",
        "|---|" + "---|---|" * len(CORNERS),
    ]
    for t in sorted(tables["tt"]):
        cells = [f"{tables[c][t]} | {errors[c][t]:+.2f} C" for c in CORNERS]
        lines.append(f"| {t:g} C | " + " | ".join(cells) + " |")
    lines.append("")
    for corner in CORNERS:
        steps = [t for t in STEP_TEMPERATURES]
        worst = max(abs(errors[corner][t]) for t in steps)
        slope = min((tables[corner][b] - tables[corner][a]) / (b - a) for a, b in zip(steps, steps[1:]))
        lines.append(f"At {corner} the largest corrected error is {worst:.2f} C and the least "
                     f"slope {slope:.2f} LSB/C.")
    (SWEEP_FOLDER / "model_sweep.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", action="store_true", help="the model bench at every corner")
    parser.add_argument("--jobs", type=int, default=len(CORNERS))
    arguments = parser.parse_args()
    try:
        if arguments.sweep:
            sweep(arguments.jobs)
        else:
            bench()
    except (ModelError, codemap.MapError, OSError, ValueError, numpy.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
