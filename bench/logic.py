# ---------------------------------------------------------------------------
# logic.py    SAR logic benches around the channel model
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "tabard_therm_model.sv"]

# bench, figure it gives, line that shows it checked something
BENCHES = [
    ("logic_tb",       "failures",       "passed"),
    ("logic_reset_tb", "reset_unknowns", "reset_samples"),
]


def read_figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    return int(found[0]) if len(found) == 1 else None


def run_bench(folder, bench, figure, count):
    image = folder / f"{bench}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES),
                            str(ROOT / "bench" / f"{bench}.sv")],
                           capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        return None, f"{bench} does not compile:\n{built.stderr}"

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        return None, f"{bench} ended with exit code {ran.returncode}"

    value = read_figure(ran.stdout, figure)
    checked = read_figure(ran.stdout, count)
    if value is None or checked is None:
        return None, f"{bench} printed no single '{figure} = N' and '{count} = N'"
    if checked == 0:
        return None, f"{bench} checked nothing"
    return value, None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failed = False
    for bench, figure, count in BENCHES:
        value, error = run_bench(folder, bench, figure, count)
        if error:
            print(error, file=sys.stderr)
            failed = True
        else:
            print(f"{figure} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
