#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from logic_figures import LogicError, failure_lines, parse

SOURCES = ["bench/logic/dac_tb.sv", "rtl/dac_decoder.sv", "model/dac_model.sv"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "dac_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *(str(ROOT / s) for s in SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.exit("logic: compile failed")

    # the model is exact at each of its own steps, and a check needs only the settled level 2 ns after
    # the cells switch, so a step of 500 ps loses nothing and runs five times faster than its default
    ran = subprocess.run(["vvp", "-n", str(image), "+model_step_ps=500"], capture_output=True, text=True, cwd=folder,
                         timeout=600)
    (folder / "logic.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.stderr.write(ran.stdout[-4000:] + ran.stderr)
        sys.exit(f"logic: simulation exited with {ran.returncode}")

    try:
        figures = parse(ran.stdout)
    except LogicError as error:
        sys.exit(f"logic: {error}")

    # at most the first fifty failures, the rest are in the log
    lines = failure_lines(ran.stdout)
    for line in lines[:50]:
        print(line)
    if len(lines) > 50:
        print(f"fail: {len(lines) - 50} more in {folder / 'logic.log'}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
