# ---------------------------------------------------------------------------
# plots.py    datasheet plots from finished sign-off runs
# ---------------------------------------------------------------------------
"""Draw the datasheet's plots from signoff run folders into doc/."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabard import codemap, dnl   # noqa: E402

DOC         = ROOT / "doc"
LIMITS      = ROOT / "signoff" / "tabard_therm.limits.toml"
LAYOUT_GDS  = ROOT / "build" / "layout" / "sar_core.gds"
LAYOUT_PNG  = DOC / "sar_core_layout.png"
LAYOUT_TOOL = DOC / "plot_layout.py"

CORNERS    = ("tt", "ss_cold", "ff_hot")
COLOURS    = {"tt": "#202020", "ss_cold": "#1f5fbf", "ff_hot": "#c0392b"}
SWEEP_KEYS = {-40.0: "code_cold", 27.0: "code_room", 125.0: "code_hot"}
MODEL_TEMPERATURES = sorted({float(t) for t in range(-40, 126, 5)} | {27.0})

FULL_SCALE = 1023

FIGURE_SIZE = (6.4, 4.2)   # inches
TALL_SIZE   = (6.4, 5.4)
DPI         = 100
SIZE_LIMIT  = 150_000      # bytes
CAPTION_WIDTH = 120        # characters

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(RuntimeError):
    """A run folder or file that cannot give a plot."""


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def shown(path):
    """A path as the project names it, from its own root.

    Runs drawn from another clone (CI's, in a temporary folder) are named
    from their build folder, so that no machine path reaches a picture.
    """
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        pass
    parts = path.parts
    if "build" not in parts:
        raise PlotError(f"{path.name} is neither in this project nor in a build folder")
    start = len(parts) - 1 - parts[::-1].index("build")
    return str(Path(*parts[start:]))


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {shown(folder)}: run the {bench} bench at {corner}")
    return folder


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {shown(path)}: {error.strerror or error}") from error


def netlist_source(folder):
    """Which netlists a run simulated, from the header of its cells.spice."""
    lines = read_text(folder / "cells.spice").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise PlotError(f"{shown(folder / 'cells.spice')} does not begin with signoff's header")
    names = [line[1:].strip() for line in lines[1:60] if line.startswith("* ")]
    if "sar_core, extracted by Magic" in names:
        return "schematic blocks, extracted core"
    if "sar_core" in names:
        return "schematic"
    raise PlotError(f"{shown(folder / 'cells.spice')} names no sar_core")


def common_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs mix netlists ({', '.join(sorted(sources))})")
    return sources.pop()


def figures(path, names):
    """The last 'name = number' of each name in a log."""
    text = read_text(path)
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
        if not values:
            raise PlotError(f"{shown(path)} prints no {name}")
        found[name] = float(values[-1])
        if not math.isfinite(found[name]):
            raise PlotError(f"{shown(path)}: {name} is not finite")
    return found


def deck_parameter(path, name):
    """A plain '.param name = value' of a run's deck, in SI units."""
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
              "meg": 1e6}
    values = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*({NUMBER})(meg|[fpnumk]?)\s*$",
                        read_text(path))
    if len(values) != 1:
        raise PlotError(f"{shown(path)} does not set {name} once by a plain .param line")
    number, suffix = values[0]
    return float(number) * scales[suffix.lower()]


def columns(path, count):
    """A wrdata file: one scale and one value column a vector."""
    text = read_text(path)
    try:
        table = numpy.array([[float(value) for value in line.split()]
                             for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise PlotError(f"{shown(path)} holds a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != 2 * count:
        raise PlotError(f"{shown(path)} is not {2 * count} columns of at least 10 rows")
    if not numpy.all(numpy.isfinite(table)):
        raise PlotError(f"{shown(path)} holds a value that is not finite")
    scale = table[:, 0]
    for index in range(1, count):
        if not numpy.array_equal(table[:, 2 * index], scale):
            raise PlotError(f"{shown(path)}: column {2 * index + 1} is not the same scale")
    if numpy.any(numpy.diff(scale) < 0):
        raise PlotError(f"{shown(path)}: the scale does not rise")
    return scale, [table[:, 2 * index + 1] for index in range(count)]


def folder_list(paths):
    """Run folders of the corners, as one pattern where they share a root."""
    paths = [shown(path) for path in paths]
    parents = {str(Path(path).parent) for path in paths}
    if len(paths) > 1 and len(parents) == 1:
        names = ",".join(Path(path).name for path in paths)
        return f"{parents.pop()}/{{{names}}}"
    return ", ".join(paths)


def limit(name, side):
    """A row's min or max from the specification's limits file."""
    try:
        rows = tomllib.loads(read_text(LIMITS)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"cannot read {shown(LIMITS)}: {error}") from error
    found = [row[side] for row in rows if row.get("name") == name and side in row]
    if len(found) != 1:
        raise PlotError(f"{shown(LIMITS)} gives no single {side} for the row {name}")
    return float(found[0])


def corner_supply(corner):
    """A corner's vdd from the specification's limits file."""
    try:
        corners = tomllib.loads(read_text(LIMITS)).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"cannot read {shown(LIMITS)}: {error}") from error
    found = [entry["vdd"] for entry in corners if entry.get("name") == corner and "vdd" in entry]
    if len(found) != 1:
        raise PlotError(f"{shown(LIMITS)} gives no single vdd for the corner {corner}")
    return float(found[0])


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def model_codes(root, corner):
    folder = run_folder(root, "model", corner)
    path = folder / "model_codes.txt"
    table = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            temperature, code, ratio = float(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError) as error:
            raise PlotError(f"{shown(path)}:{number}: not 'temperature code ratio': {line!r}") from error
        if len(fields) != 3 or code != int(code) or not 0 <= code <= FULL_SCALE \
                or not math.isfinite(ratio):
            raise PlotError(f"{shown(path)}:{number}: bad line {line!r}")
        if temperature in table:
            raise PlotError(f"{shown(path)}:{number}: {temperature:g} C given twice")
        table[temperature] = int(code)
    if sorted(table) != MODEL_TEMPERATURES:
        raise PlotError(f"{shown(path)} is not -40 to 125 C in 5 C steps and 27 C")
    return folder, table


def sweep_codes(root, corner):
    folder = run_folder(root, "sweep", corner)
    found = figures(folder / "command.log", SWEEP_KEYS.values())
    codes = {}
    for temperature, name in SWEEP_KEYS.items():
        code = found[name]
        if code != int(code) or not 0 <= code <= FULL_SCALE:
            raise PlotError(f"{shown(folder / 'command.log')}: {name} = {code:g} is not a code")
        codes[temperature] = int(code)
    return folder, codes


def sweep_corners(root, partial):
    """Sweep codes of the corners run; with partial, those whose folder exists."""
    found, missing = {}, []
    for corner in CORNERS:
        if partial and not (Path(root) / "spec" / "sweep" / corner).is_dir():
            missing.append(corner)
            continue
        found[corner] = sweep_codes(root, corner)
    if not found:
        raise PlotError(f"no sweep run folder under {shown(Path(root) / 'spec' / 'sweep')}")
    if missing:
        print(f"plots: no sweep at {', '.join(missing)} under {shown(Path(root) / 'spec' / 'sweep')}: "
              f"transfer and temperature error show the model only there", file=sys.stderr)
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def caption(figure, lines):
    """Source lines under the axes, wrapped, with room made for them."""
    wrapped = [part for line in lines
               for part in textwrap.wrap(line, CAPTION_WIDTH, subsequent_indent="    ")]
    figure.text(0.01, 0.01, "\n".join(wrapped), fontsize=6.5, color="#404040",
                ha="left", va="bottom")
    height = figure.get_size_inches()[1]
    figure.subplots_adjust(bottom=(0.55 + 0.115 * len(wrapped)) / height)


def save(figure, name):
    path = DOC / name
    draft = path.with_suffix(".new.png")
    figure.savefig(draft, dpi=DPI)
    pyplot.close(figure)
    size = draft.stat().st_size
    if size >= SIZE_LIMIT:
        draft.unlink()
        raise PlotError(f"{name} would be {size / 1000:.0f} kB, over {SIZE_LIMIT / 1000:.0f} kB")
    draft.replace(path)
    print(f"{shown(path)}: {size / 1000:.0f} kB")


def code_sources(models, sweeps):
    model_folders = [models[corner][0] for corner in CORNERS]
    sweep_folders = [folder for folder, _ in sweeps.values()]
    return [
        f"Lines: real-number model fitted to block runs ({common_source(model_folders)}), "
        f"model bench, {folder_list(model_folders)}",
        f"Points: whole channel on transistors ({common_source(sweep_folders)}), sweep bench, "
        f"{folder_list(sweep_folders)}",
    ]


def transfer(models, sweeps):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        table = models[corner][1]
        temperatures = sorted(table)
        axes.plot(temperatures, [table[t] for t in temperatures], color=COLOURS[corner],
                  linewidth=1.2, label=f"{corner} model")
    for corner, (_, codes) in sweeps.items():
        temperatures = sorted(codes)
        axes.plot(temperatures, [codes[t] for t in temperatures], "o", color=COLOURS[corner],
                  markersize=5, markerfacecolor="none", label=f"{corner} transistor level")
    axes.set_xlabel("Die temperature (C)")
    axes.set_ylabel("Code")
    axes.set_xlim(-45, 130)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    axes.set_title("Code against die temperature", fontsize=10)
    caption(figure, code_sources(models, sweeps))
    save(figure, "transfer.png")


def temperature_error(models, sweeps, code_map):
    bound = limit("temperature_error", "max")
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    worst = []
    for corner in CORNERS:
        corrected, _ = codemap.temperature_errors(code_map, models[corner][1])
        worst.append(codemap.worst(corrected))
        temperatures = sorted(corrected)
        axes.plot(temperatures, [corrected[t] for t in temperatures], color=COLOURS[corner],
                  linewidth=1.2, label=f"{corner} model, worst {worst[-1]:.2f} C")
    for corner, (_, codes) in sweeps.items():
        corrected, _ = codemap.temperature_errors(code_map, codes)
        worst.append(codemap.worst(corrected))
        temperatures = sorted(corrected)
        axes.plot(temperatures, [corrected[t] for t in temperatures], "o", color=COLOURS[corner],
                  markersize=5, markerfacecolor="none",
                  label=f"{corner} transistor level, worst {worst[-1]:.2f} C")
    for side in (bound, -bound):
        axes.axhline(side, color="#808080", linestyle="--", linewidth=1.0)
    axes.text(-42, bound + 0.1, "specification limit", fontsize=7, color="#606060")
    axes.set_xlabel("Die temperature (C)")
    axes.set_ylabel("Error after one-point correction (C)")
    axes.set_xlim(-45, 130)
    span = 1.5 * max(bound, *worst)
    axes.set_ylim(-span, span)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    axes.set_title("Temperature error after the one-point correction at 27 C", fontsize=10)
    caption(figure, code_sources(models, sweeps) + [f"Code map: {shown(codemap.MAP_FILE)}"])
    save(figure, "temperature_error.png")


def carry_axes(axes, bound, worst):
    """Limits, carries and scale of a DNL plot."""
    for side in (bound, -bound):
        axes.axhline(side, color="#808080", linestyle="--", linewidth=1.0)
    axes.axhline(0, color="#000000", linewidth=0.6)
    axes.text(5.55, bound + 0.04, "specification limit", fontsize=7, color="#606060")
    axes.set_xticks(dnl.CARRY_BITS)
    axes.set_xticklabels([f"{2 ** bit - 1} to {2 ** bit}" for bit in dnl.CARRY_BITS])
    axes.set_xlabel("Carry (codes)")
    axes.set_ylabel("DNL (LSB)")
    span = 1.25 * max(bound, worst)
    axes.set_ylim(-span, span)
    axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)


def dnl_samples(root, samples):
    """The DNL row's fixed-seed samples at tt, as a sign-off run leaves them."""
    steps = []
    for folder in samples:
        try:
            steps.append(dnl.carries(dnl.read_levels(folder / "vdac.txt")))
        except dnl.DnlError as error:
            raise PlotError(f"dnl in {shown(folder)}: {error}") from error

    bound = limit("dnl", "max")
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for index, carries in enumerate(steps):
        offset = (index - (len(steps) - 1) / 2) * 0.02
        axes.plot([bit + offset for bit in dnl.CARRY_BITS],
                  [carries[bit] for bit in dnl.CARRY_BITS],
                  "o", markersize=3, color=COLOURS["tt"], alpha=0.7,
                  label=f"tt, {len(steps)} samples" if index == 0 else None)
    worst = max(dnl.worst(carries) for carries in steps)
    carry_axes(axes, bound, worst)
    axes.legend(fontsize=7, loc="lower right", title=f"worst {worst:.3f} LSB", title_fontsize=7)
    axes.set_title("Ladder DNL at the carries into bits 6 to 9, fixed-seed mismatch", fontsize=10)
    caption(figure, [f"dnl bench ({common_source(samples)}), "
                     f"{shown(samples[0].parent)}/tt_sample_1 to {len(samples)}"])
    save(figure, "dnl.png")


def dnl_bars(root):
    samples = sorted((Path(root) / "spec" / "dnl").glob("tt_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if samples and not (Path(root) / "spec" / "dnl" / "tt").is_dir():
        return dnl_samples(root, samples)

    folders, steps = [], {}
    for corner in CORNERS:
        folder = run_folder(root, "dnl", corner)
        try:
            steps[corner] = dnl.carries(dnl.read_levels(folder / "vdac.txt"))
        except dnl.DnlError as error:
            raise PlotError(f"dnl at {corner}: {error}") from error
        folders.append(folder)

    bound = limit("dnl", "max")
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    width = 0.26
    for index, corner in enumerate(CORNERS):
        positions = [bit + (index - 1) * width for bit in dnl.CARRY_BITS]
        values = [steps[corner][bit] for bit in dnl.CARRY_BITS]
        axes.bar(positions, values, width, color=COLOURS[corner],
                 label=f"{corner}, worst {dnl.worst(steps[corner]):.3f} LSB")
    carry_axes(axes, bound, max(dnl.worst(steps[corner]) for corner in CORNERS))
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("Ladder DNL at the carries into bits 6 to 9", fontsize=10)
    caption(figure, [f"dnl bench ({common_source(folders)}), {folder_list(folders)}"])
    save(figure, "dnl.png")


def loop_gain(root):
    folders, curves = [], {}
    for corner in CORNERS:
        folder = run_folder(root, "stability", corner)
        frequency, (magnitude, phase) = columns(folder / "loop_gain.txt", 2)
        if frequency[0] <= 0:
            raise PlotError(f"{shown(folder / 'loop_gain.txt')}: frequencies must be positive")
        printed = figures(folder / "run.log", ("pm_deg", "ugf_mhz"))
        curves[corner] = (frequency, magnitude, phase, printed)
        folders.append(folder)

    margin = limit("phase_margin", "min")
    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, sharex=True, figsize=TALL_SIZE)
    for corner in CORNERS:
        frequency, magnitude, phase, printed = curves[corner]
        label = (f"{corner}: unity gain {printed['ugf_mhz']:.2f} MHz, "
                 f"margin {printed['pm_deg']:.1f} deg")
        gain_axes.semilogx(frequency, magnitude, color=COLOURS[corner], linewidth=1.2, label=label)
        phase_axes.semilogx(frequency, phase, color=COLOURS[corner], linewidth=1.2)
        phase_axes.plot(printed["ugf_mhz"] * 1e6, printed["pm_deg"] - 180, "o",
                        color=COLOURS[corner], markersize=4)
    gain_axes.axhline(0, color="#000000", linewidth=0.6)
    phase_axes.axhline(margin - 180, color="#808080", linestyle="--", linewidth=1.0)
    phase_axes.text(1.5, margin - 180 + 25, f"{margin:g} deg phase margin limit",
                    fontsize=7, color="#606060")
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Loop phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    gain_axes.legend(fontsize=7, loc="lower left")
    gain_axes.set_title("Difference amplifier loop gain, Tian's probe", fontsize=10)
    caption(figure, [f"stability bench ({common_source(folders)}), {folder_list(folders)}"])
    save(figure, "loop_gain.png")


def supply_ripple(root, code_map):
    folders, curves = [], {}
    for corner in CORNERS:
        folder = run_folder(root, "supply_ripple", corner)
        frequency, (error, _, _) = columns(folder / "ripple_hot.txt", 3)
        printed = figures(folder / "run.log", ("ripple_r_hot",))
        vdd = corner_supply(corner)
        lsb_per_mv = error * 1024 / (vdd * 1e3)
        code = 1024 * printed["ripple_r_hot"]
        degrees_per_lsb = code_map.a1 + 2 * code_map.a2 * code
        curves[corner] = (frequency, lsb_per_mv, lsb_per_mv * degrees_per_lsb)
        folders.append(folder)

    figure, (code_axes, degree_axes) = pyplot.subplots(2, 1, sharex=True, figsize=TALL_SIZE)
    for corner in CORNERS:
        frequency, lsb_per_mv, degrees_per_mv = curves[corner]
        code_axes.loglog(frequency, lsb_per_mv, color=COLOURS[corner], linewidth=1.2, label=corner)
        degree_axes.loglog(frequency, degrees_per_mv, color=COLOURS[corner], linewidth=1.2)
    code_axes.set_ylabel("Code error (LSB per mV)")
    degree_axes.set_ylabel("Temperature error (C per mV)")
    degree_axes.set_xlabel("Ripple frequency on vdda (Hz)")
    for axes in (code_axes, degree_axes):
        axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    code_axes.legend(fontsize=7, loc="upper left")
    code_axes.set_title("Error at ain against the ladder per mV of supply ripple, 125 C", fontsize=10)
    caption(figure, [f"supply_ripple bench at 125 C ({common_source(folders)}), {folder_list(folders)};",
                     "C per mV through the code map's slope at each corner's code at 125 C"])
    save(figure, "supply_ripple.png")


def startup(root):
    folders, curves = [], {}
    for corner in CORNERS:
        folder = run_folder(root, "startup", corner)
        time, (ramp, step) = columns(folder / "startup.txt", 2)
        printed = figures(folder / "run.log", ("settle_ramp_us", "settle_en_us", "settle_us"))
        printed["ramp_us"] = deck_parameter(folder / "run.sp", "ramp") * 1e6
        printed["en_edge_us"] = deck_parameter(folder / "run.sp", "en_edge") * 1e6
        curves[corner] = (time, ramp, step, printed)
        folders.append(folder)

    settle_limit = limit("startup", "max")
    stimulus = {(printed["ramp_us"], printed["en_edge_us"]) for *_, printed in curves.values()}
    if len(stimulus) != 1:
        raise PlotError("the start-up runs differ in ramp or en_edge")
    ramp_us, en_edge_us = stimulus.pop()
    end_us = min(curve[0][-1] for curve in curves.values()) * 1e6

    figure, (ramp_axes, step_axes) = pyplot.subplots(2, 1, figsize=TALL_SIZE)
    greatest = 0.0
    for corner in CORNERS:
        time, ramp, step, printed = curves[corner]
        ramp_axes.plot(time * 1e6, ramp * 1e6, color=COLOURS[corner], linewidth=1.0,
                       label=f"{corner}: settles {printed['settle_ramp_us']:.2f} us after the ramp")
        step_axes.plot(time * 1e6, step * 1e6, color=COLOURS[corner], linewidth=1.0,
                       label=f"{corner}: settles {printed['settle_en_us']:.2f} us after en, "
                             f"peak {numpy.max(step) * 1e6:.0f} uA")
        greatest = max(greatest, ramp[-1], step[-1])

    # ramp case over the whole window, which ends at the settle limit
    ramp_axes.axvline(ramp_us, color="#808080", linestyle=":", linewidth=1.0)
    ramp_axes.axvline(ramp_us + settle_limit, color="#808080", linestyle="--", linewidth=1.0)
    ramp_axes.text(ramp_us + settle_limit, 0.5, "settle limit ", fontsize=7, color="#606060",
                   ha="right", va="center", transform=ramp_axes.get_xaxis_transform())
    ramp_axes.set_xlim(0, max(end_us, ramp_us + settle_limit) * 1.02)
    ramp_axes.set_title(f"Supply ramp to {ramp_us:g} us, en high; limit {settle_limit:g} us "
                        f"after the ramp", fontsize=9)

    # Show the en step near its edge and clip the charging peak, which the labels give, so
    # that the settled currents stay readable.
    step_axes.axvline(en_edge_us, color="#808080", linestyle=":", linewidth=1.0)
    step_axes.set_xlim(en_edge_us - 0.5, en_edge_us + 2.0)
    step_axes.set_ylim(-0.1 * greatest * 1e6, 1.6 * greatest * 1e6)
    step_axes.set_title(f"Supply up, en rises at {en_edge_us:g} us; limit {settle_limit:g} us "
                        f"after en", fontsize=9)

    for axes in (ramp_axes, step_axes):
        axes.set_xlabel("Time (us)")
        axes.set_ylabel("Supply current (uA)")
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(fontsize=7, loc="lower right")
    figure.suptitle("Supply current of the bias block at start-up", fontsize=10)
    figure.subplots_adjust(hspace=0.5)
    caption(figure, [f"startup bench ({common_source(folders)}), {folder_list(folders)}"])
    save(figure, "startup.png")


# ---------------------------------------------------------------------------
# Layout picture
# ---------------------------------------------------------------------------

def klayout_python():
    """$PYTHON_EXE, or else python3 where it imports klayout."""
    candidates = [os.environ["PYTHON_EXE"]] if os.environ.get("PYTHON_EXE") else []
    candidates.append(shutil.which("python3") or "python3")
    for candidate in candidates:
        try:
            probe = subprocess.run([candidate, "-c", "import klayout.lay"], capture_output=True)
        except OSError:
            continue
        if probe.returncode == 0:
            return candidate
    raise PlotError("no Python with the klayout module: set PYTHON_EXE")


def layout():
    result = subprocess.run([klayout_python(), str(LAYOUT_TOOL)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{shown(LAYOUT_TOOL)} failed: {(result.stderr or result.stdout).strip()}")
    size = LAYOUT_PNG.stat().st_size
    if size >= SIZE_LIMIT:
        raise PlotError(f"{shown(LAYOUT_PNG)} is {size / 1000:.0f} kB, over {SIZE_LIMIT / 1000:.0f} kB")
    print(f"{shown(LAYOUT_PNG)}: {size / 1000:.0f} kB")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "tabard_therm",
                        help="root of the benches' run folders")
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "model_sweep",
                        help="root of the model bench's run folders")
    parser.add_argument("--sweep", type=Path,
                        help="root of the sweep bench's run folders (default: --runs)")
    parser.add_argument("--partial", action="store_true",
                        help="draw the sweep's points only at the corners whose folder exists")
    parser.add_argument("--layout-optional", action="store_true",
                        help="leave the layout picture out when build/layout/sar_core.gds is missing")
    parser.add_argument("--transfer-only", action="store_true",
                        help="draw the transfer and temperature error plots alone")
    arguments = parser.parse_args()
    sweep_root = arguments.sweep or arguments.runs

    failures = []

    def attempt(name, draw, *values):
        try:
            draw(*values)
        except (PlotError, codemap.MapError, OSError) as error:
            failures.append(f"{name}: {error}")

    # codes of the model and the sweep
    try:
        code_map = codemap.load()
        models = {corner: model_codes(arguments.model, corner) for corner in CORNERS}
        sweeps = sweep_corners(sweep_root, arguments.partial)
    except (PlotError, codemap.MapError) as error:
        failures.append(f"transfer and temperature error: {error}")
    else:
        attempt("transfer", transfer, models, sweeps)
        attempt("temperature error", temperature_error, models, sweeps, code_map)

    if arguments.transfer_only:
        for failure in failures:
            print(f"plots: {failure}", file=sys.stderr)
        return 1 if failures else 0

    attempt("dnl", dnl_bars, arguments.runs)
    attempt("loop gain", loop_gain, arguments.runs)
    attempt("startup", startup, arguments.runs)
    try:
        attempt("supply ripple", supply_ripple, arguments.runs, codemap.load())
    except codemap.MapError as error:
        failures.append(f"supply ripple: {error}")

    if LAYOUT_GDS.exists():
        attempt("layout", layout)
    elif arguments.layout_optional:
        print(f"plots: {shown(LAYOUT_GDS)} is missing: layout picture left out", file=sys.stderr)
    else:
        failures.append(f"layout: {shown(LAYOUT_GDS)} is missing: run make layout, "
                        f"or give --layout-optional")

    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
