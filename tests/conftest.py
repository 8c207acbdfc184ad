import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

for folder in ("tools", "trim"):
    sys.path.insert(0, str(ROOT / folder))


def write_wrdata(path, names, *columns):
    table = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<24}" for name in names)]
    lines += [" " + "".join(f"{value: .15e}        " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(script, *args):
    return subprocess.run(
        [sys.executable, str(ROOT / script), *map(str, args)],
        capture_output=True, text=True, timeout=60,
    )


BAD_FILES = sorted(CASES.glob("bad_*.txt"))


@pytest.fixture(params=BAD_FILES, ids=lambda path: path.stem)
def bad_file(request):
    return request.param
