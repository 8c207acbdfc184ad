import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata

PERIOD = 4e-9
SPUR_40DB = 10 ** (-40 / 20)

# stands in for ngspice: copies the prepared record to sfdr.dat and prints the power lines it is given
FAKE = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "ngspice-fake : Circuit level simulation program"; exit 0; fi
cp "$FAKE_RECORD" sfdr.dat
printf "$FAKE_POWER"
"""


def record(path, spur):
    """a full-scale sine of 11 cycles in 128 periods from 36 ns, with a third harmonic spur dBc below it"""
    step = PERIOD / 32
    time = np.arange(0, 560e-9, step)
    phase = 2 * np.pi * 11 * (time - 36e-9) / (128 * PERIOD)
    level = 127.5 * (np.sin(phase) + spur * np.sin(3 * phase + 0.4)) * 15.6e-6 * 50
    return write_wrdata(path, ["time", "v(outp)", "v(outn)"], time, 3.3 - level, 3.1 + level)


def run_bench(tmp_path, power, spur=SPUR_40DB):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    (bin_folder / "ngspice").write_text(FAKE)
    (bin_folder / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text(f"* {name}\n")
    environment = {**os.environ, "PATH": f"{bin_folder}:{os.environ['PATH']}", "SIGNOFF_DIR": str(run),
                   "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                   "FAKE_RECORD": str(record(tmp_path / "record.dat", spur)), "FAKE_POWER": power}
    environment.pop("SPICE_USERINIT_DIR", None)
    # the kept runs go to build/runs of a copy of the project's sources, never the project's own
    tree = tmp_path / "tree"
    if not tree.exists():
        for name in ("bench", "tools", "spice"):
            shutil.copytree(ROOT / name, tree / name)
        (tree / "build" / "rtl").mkdir(parents=True)
        (tree / "build" / "rtl" / "dac_decoder.vvp").write_text("decoder\n")
    return subprocess.run([sys.executable, str(tree / "bench" / "sfdr.py")], capture_output=True, text=True,
                          env=environment, cwd=tree, timeout=60)


def figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def test_figures_of_a_known_tone(tmp_path):
    done = run_bench(tmp_path, "power_w             =  2.612345e-02 from=  3.6e-08 to=  5.48e-07\\npower_mw = 2.612345e+01\\n")
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert float(found["sfdr_dbc"]) == pytest.approx(40.0, abs=0.2)
    assert float(found["circuit_spur_dbc"]) == pytest.approx(-40.0, abs=1.0)
    assert found["circuit_spur_bin"] == "33"
    assert found["power_mw"] == "2.612345e+01"
    assert found["power_w"] == "2.612345e-02"


@pytest.mark.parametrize("power", ["", "power_w = 0.026\\n", "power_w = 0.026\\npower_mw = 26\\npower_mw = 27\\n"])
def test_power_missing_or_twice_fails(tmp_path, power):
    done = run_bench(tmp_path, power)
    assert done.returncode != 0
    assert "lines, not one" in done.stderr
