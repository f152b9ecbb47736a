# ---------------------------------------------------------------------------
# noise.py    comparator and code noise bench on signoff's netlist
# ---------------------------------------------------------------------------
"""Runs bench/cmp_noise.spice on the netlist that signoff gives.

The bench reads comparator devices by name. An extracted core is flat, with
its devices renumbered and its inner nets named xcomparator_NET, so the
deck's device paths and probes are renamed here before ngspice runs.

The amplifying phase is simulated with the auto-zero switches off, and the
preamplifier gates would then float. The bench's copy of the netlist ties
each gate to its own drain through a large noiseless resistor, a measurement
aid that is no part of the IP.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tabard.sweep import SPICEINIT, parse_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "cmp_noise.spice"
COMPARATOR = ROOT / "ip" / "comparator.spice"
CORE = ROOT / "ip" / "sar_core.spice"
INSTANCE = "xcomparator"
DEVICES = ("xmp1", "xmp2")
HOLD = (("gate1", "pre1"), ("gate2", "pre2"))
HOLD_RESISTANCE = "1g"
DEVICE_REPORT = "ain_devices.txt"
TOTAL = "onoise_total"
NEEDED = ("code", "supply_v", "coupling", "preamp_gain", "frozen_mv", "gm_ratio",
          "gate_error_mv", "hold_corner_hz", "amplify_mv", "cmp_noise_mv",
          "ain_span_low_hz", "ain_span_high_hz", "ain_noise_mv", "code_noise_lsb")

# deck instance and figure name of each block at ain
BLOCKS = {
    "xbridge":     "bridge",
    "xgain":       "gain_network",
    "xopamp":      "opamp",
    "xbias":       "bias",
    "xfront_core": "core",
}
OTHERS = "bench"
LISTED = 8


class NoiseBenchError(RuntimeError):
    """A netlist or a run that cannot give the noise figure."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuit(text, name):
    """The port list and body lines of one .subckt."""
    body, ports = None, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt" and fields[1] == name:
            body, ports = [], fields[2:]
        elif body is not None and fields[0] == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise NoiseBenchError(f"no subcircuit {name}")


def transistor(line):
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) != 6:
        return None
    return Device(*fields)


def is_flat(netlist_text):
    _, core = subcircuit(netlist_text, "sar_core")
    return not any(line.split()[0] == INSTANCE for line in core)


def schematic_devices():
    """The deck's devices, with their nets as the core's flat netlist names them."""
    ports, body = subcircuit(COMPARATOR.read_text(), "comparator")
    _, core = subcircuit(CORE.read_text(), "sar_core")
    instance = next((line.split() for line in core if line.split()[0] == INSTANCE), None)
    if instance is None or instance[-1] != "comparator":
        raise NoiseBenchError(f"{CORE.name} has no {INSTANCE} of the comparator")
    outside = dict(zip(ports, instance[1:-1]))

    def net(name):
        return outside.get(name, f"{INSTANCE}_{name}")

    devices = {}
    for line in body:
        device = transistor(line)
        if device and device.name in DEVICES:
            devices[device.name] = Device(device.name, net(device.drain), net(device.gate),
                                          net(device.source), net(device.body), device.model)
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise NoiseBenchError(f"{COMPARATOR.name} has no {', '.join(missing)}")
    return devices


def device_map(netlist_text):
    """Deck device path to netlist device path, and whether the core is flat."""
    if not is_flat(netlist_text):
        return {f"{INSTANCE}.{name}": f"{INSTANCE}.{name}" for name in DEVICES}, False

    _, core = subcircuit(netlist_text, "sar_core")
    found = {}
    for name, wanted in schematic_devices().items():
        matches = []
        for line in core:
            device = transistor(line)
            if (device and device.model == wanted.model and device.gate == wanted.gate
                    and device.body == wanted.body
                    and {device.drain, device.source} == {wanted.drain, wanted.source}):
                matches.append(device.name)
        if len(matches) != 1:
            raise NoiseBenchError(f"{len(matches)} devices of the extracted core match "
                                  f"{INSTANCE}.{name}, expected one")
        found[f"{INSTANCE}.{name}"] = matches[0]
    return found, True


def held_netlist(netlist_text):
    """The netlist with each preamplifier gate held at its drain's DC."""
    flat = is_flat(netlist_text)
    target, prefix = ("sar_core", f"{INSTANCE}_") if flat else ("comparator", "")
    ports, body = subcircuit(netlist_text, target)
    nets = set(ports)
    for line in body:
        nets.update(field for field in line.split()[1:] if "=" not in field)
    pairs = [(prefix + gate, prefix + drain) for gate, drain in HOLD]
    missing = [net for pair in pairs for net in pair if net not in nets]
    if missing:
        raise NoiseBenchError(f"subcircuit {target} has no net {', '.join(missing)}")

    lines = netlist_text.splitlines()
    inside, end = False, None
    for index, line in enumerate(lines):
        fields = line.lower().split()
        if fields[:1] == [".subckt"] and fields[1:2] == [target]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            end = index
            break
    if end is None:
        raise NoiseBenchError(f"subcircuit {target} has no .ends")

    # Only the bench's copy gets the hold: it stands for no device of the IP.
    hold = ["* noise bench: DC hold of the preamplifier gates, a measurement aid"]
    for index, (gate, drain) in enumerate(pairs, start=1):
        hold.append(f"rnoise_hold{index} {gate} {drain} {HOLD_RESISTANCE} noisy=0")
    return "\n".join(lines[:end] + hold + lines[end:]) + "\n"


def input_pair(netlist_text):
    """The op-amp's devices gated by its inputs."""
    _, body = subcircuit(netlist_text, "opamp")
    pair = sorted(device.name for device in map(transistor, body)
                  if device and device.gate in ("inp", "inn"))
    if len(pair) < 2:
        raise NoiseBenchError("the op-amp has no input pair on inp and inn")
    return pair


def deck_text(header, netlist):
    """bench/cmp_noise.spice on signoff's header and netlist."""
    devices, flat = device_map(Path(netlist).read_text())
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    text = "\n".join(body)
    for deck_path, netlist_path in devices.items():
        text = re.sub(rf"xdut\.{re.escape(deck_path)}\.", f"xdut.{netlist_path}.", text,
                      flags=re.IGNORECASE)
    if flat:
        text = re.sub(rf"xdut\.{INSTANCE}\.", f"xdut.{INSTANCE}_", text, flags=re.IGNORECASE)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/"
                      "spice/sky130_fd_sc_hd.spice", text, ""])


# ---------------------------------------------------------------------------
# Noise at ain by device
# ---------------------------------------------------------------------------

def device_noise(report_text):
    """Total, flicker and each device's integrated output noise in V rms, from noise2."""
    values = {}
    for line in report_text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not name.startswith(TOTAL):
            continue
        try:
            values[name[len(TOTAL):]] = float(value)
        except ValueError:
            raise NoiseBenchError(f"unreadable noise of {name}: {value.strip()}") from None
    if "" not in values:
        raise NoiseBenchError(f"no {TOTAL} in the device report")
    total = values.pop("")
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value >= 0)]
    if bad or not (math.isfinite(total) and total > 0):
        raise NoiseBenchError(f"noise not finite or negative: {(bad or [TOTAL])[0]}")

    # A device's sources are named after it, joined by . or _.
    names = {name[1:] for name in values if name[:1] in "._"}
    devices = {}
    for path in names:
        if not any(path[:index] in names for index, char in enumerate(path) if char in "._"):
            devices[path] = values.get("." + path, values.get("_" + path))
    if not devices:
        raise NoiseBenchError("no device in the device report")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise NoiseBenchError(f"the devices give {summed:.4g} V, the total {total:.4g} V")
    flicker = math.sqrt(sum(value ** 2 for name, value in values.items()
                            if re.search(r"[._]1overf$", name)))
    return total, flicker, devices


def contributor(path):
    """Block instance and contributor name of one noise device."""
    parts = path.split(".")
    kind = path[:1]
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1:
        parts = parts[:-1]
    block = parts[0] if len(parts) > 1 else None
    if kind == "r":
        parts[-1] = re.sub(r"(\D)\d+$", r"\1*", parts[-1])
    return block, ".".join(parts)


def shares(devices, pair):
    """Figures in mV by block and for the op-amp's input pair, and the largest contributors."""
    blocks = {figure: 0.0 for figure in list(BLOCKS.values()) + [OTHERS]}
    groups, counts = {}, {}
    pair_keys = {f"xopamp.{name}" for name in pair}
    pair_power = 0.0
    for path, value in devices.items():
        block, name = contributor(path)
        blocks[BLOCKS.get(block, OTHERS)] += value ** 2
        groups[name] = groups.get(name, 0.0) + value ** 2
        if name in pair_keys:
            pair_power += value ** 2
        counts.setdefault(name, set()).add(path.rsplit(".", 1)[0] if "." in path else path)
    missing = [key for key in sorted(pair_keys) if key not in groups]
    if missing:
        raise NoiseBenchError(f"no noise of the op-amp's {', '.join(missing)} at ain")

    figures = {f"ain_{figure}_mv": 1e3 * math.sqrt(power) for figure, power in blocks.items()}
    figures["ain_opamp_pair_mv"] = 1e3 * math.sqrt(pair_power)
    largest = sorted(groups.items(), key=lambda item: -item[1])[:LISTED]
    listed = [(name, len(counts[name]), 1e3 * math.sqrt(power)) for name, power in largest]
    return figures, listed


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def bench():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        os.environ["PDK_ROOT"]
    except KeyError as error:
        raise NoiseBenchError(f"{error.args[0]} is not set: run the bench through signoff") \
            from error
    netlist_text = netlist.read_text()
    pair = input_pair(netlist_text)
    held = folder / "cells_held.spice"
    held.write_text(held_netlist(netlist_text))

    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DEVICE_REPORT).unlink(missing_ok=True)
    deck = folder / "noise.sp"
    deck.write_text(deck_text(header, held))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NoiseBenchError(f"ngspice exited {result.returncode}, see {folder / 'noise.log'}")
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if line.lower().startswith("error") or line.startswith("cmp_noise:")]
    if errors:
        raise NoiseBenchError(f"{errors[0]} (see {folder / 'noise.log'})")

    figures = parse_figures(result.stdout)
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise NoiseBenchError(f"no {', '.join(missing)} in {folder / 'noise.log'}")
    total, flicker, devices = device_noise((folder / DEVICE_REPORT).read_text())
    if abs(1e3 * total - figures["ain_noise_mv"]) > 1e-3 * figures["ain_noise_mv"]:
        raise NoiseBenchError(f"{DEVICE_REPORT} is not the run's ain noise")
    block_figures, listed = shares(devices, pair)
    block_figures["ain_flicker_mv"] = 1e3 * flicker

    for name, value in {**figures, **block_figures}.items():
        print(f"{name} = {value:.6g}")
    print("largest shares of the noise at ain")
    for name, count, value in listed:
        print(f"  {value:8.4f} mV  {name}  ({count} device{'s' if count > 1 else ''})")


def main():
    try:
        bench()
    except (NoiseBenchError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
