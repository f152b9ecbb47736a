# ---------------------------------------------------------------------------
# noise.py    comparator noise bench on signoff's netlist
# ---------------------------------------------------------------------------
"""Runs bench/cmp_noise.spice on the netlist that signoff gives.

The bench reads and alters three comparator devices by name. An extracted
core is flat, with its devices renumbered and its inner nets named
xcomparator_NET, so the deck's device paths and probes are renamed here
before ngspice runs.
"""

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
DEVICES = ("xmq1", "xmq3", "xmp1")
NEEDED = ("code", "coupling", "preamp_gain", "frozen_mv", "gm_ratio", "amplify_mv",
          "cmp_noise_mv")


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
    _, core = subcircuit(netlist_text, "sar_core")
    if any(line.split()[0] == INSTANCE for line in core):
        return {f"{INSTANCE}.{name}": f"{INSTANCE}.{name}" for name in DEVICES}, False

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
# Bench
# ---------------------------------------------------------------------------

def bench():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        os.environ["PDK_ROOT"]
    except KeyError as error:
        raise NoiseBenchError(f"{error.args[0]} is not set: run the bench through signoff") \
            from error
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "noise.sp"
    deck.write_text(deck_text(header, netlist))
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        bench()
    except (NoiseBenchError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
