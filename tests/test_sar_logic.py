# ---------------------------------------------------------------------------
# test_sar_logic.py    SAR logic benches on RTL and gates
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "")
CELLS    = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL    = ROOT / "model" / "tabard_therm_model.sv"
NETLIST  = ROOT / "build" / "sar_logic.v"


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, f"no single '{name} = N' line in:\n{text}"
    return int(found[0])


def run_bench(tmp_path, sources, defines=()):
    image = tmp_path / "bench.vvp"
    for source in sources:
        assert Path(source).is_file(), f"{source} is missing"
    built = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def check_logic_bench(output):
    assert figure(output, "failures") == 0, output
    assert figure(output, "passed") > 40000


def check_reset_bench(output):
    assert figure(output, "reset_unknowns") == 0, output
    assert figure(output, "reset_samples") > 9000


# Build the netlist only when it is missing. -W makes make rebuild it even
# where the JSON beside it is up to date.
def gate_sources():
    assert PDK_ROOT, "PDK_ROOT is not set"
    if not NETLIST.is_file():
        subprocess.run(["make", "-W", "rtl/sar_logic.sv", "logic"], cwd=ROOT, check=True,
                       capture_output=True, text=True)
    return [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", NETLIST]


GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]

BENCHES = [
    ("logic_tb",       [MODEL], check_logic_bench),
    ("logic_reset_tb", [],      check_reset_bench),
]


@pytest.mark.parametrize("bench, extra, check", BENCHES, ids=[b[0] for b in BENCHES])
def test_rtl_passes(tmp_path, bench, extra, check):
    sources = [ROOT / "rtl" / "sar_logic.sv", *extra, ROOT / "bench" / f"{bench}.sv"]
    check(run_bench(tmp_path, sources))


# The synthesised netlist runs on the kit's functional cell models, the same
# netlist that build/sar_logic.spice turns into transistors.
@pytest.mark.parametrize("bench, extra, check", BENCHES, ids=[b[0] for b in BENCHES])
def test_gate_netlist_passes(tmp_path, bench, extra, check):
    sources = [*gate_sources(), *extra, ROOT / "bench" / f"{bench}.sv"]
    check(run_bench(tmp_path, sources, GATE_DEFINES))
