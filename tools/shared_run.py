"""One ngspice run shared by the benches that need it at the same corner.

A run is keyed by a hash of all that it reads: the deck, every file it includes (through any depth),
the files that d_cosim loads, the ngspice start-up file, the corner's SIGNOFF_ variables and the
ngspice version. Paths and comment lines are left out of the hash, so two benches that write the same
deck into their own folders share one run. The first bench to ask runs ngspice under an exclusive
lock on the key and keeps the outputs in build/runs/KEY; the others wait on the lock and copy them.
A run that fails or is killed leaves nothing under its key, so the next bench to ask runs it again.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs"

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open input file|^undefined parameter")
INCLUDE = re.compile(r"(?i)^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$")
LOADED = re.compile(r"sim_args\s*=\s*\[\s*\"([^\"]+)\"")
# paths of the run and of the project, which differ between benches and copies and change no result
PATH_VARIABLES = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"}
MANIFEST = "outputs.txt"


class RunError(RuntimeError):
    pass


def file_digest(path, seen=None):
    """hash of a deck or an included file with its includes replaced by their own hashes"""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise RunError(f"{path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"cannot read {path} ({error.strerror})") from None
    return text_digest(text, path.parent, seen | {path})


def text_digest(text, folder, seen=frozenset()):
    digest = hashlib.sha256()
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        found = INCLUDE.match(stripped)
        if found:
            name = found.group(2).strip("\"'")
            target = Path(name) if Path(name).is_absolute() else Path(folder) / name
            stripped = f".{found.group(1).lower()} {file_digest(target, set(seen))}{found.group(3)}"
        for loaded in LOADED.findall(stripped):
            try:
                content = Path(loaded).read_bytes()
            except OSError as error:
                raise RunError(f"cannot read {loaded}, which d_cosim loads ({error.strerror})") from None
            stripped = stripped.replace(loaded, hashlib.sha256(content).hexdigest())
        digest.update(stripped.encode() + b"\n")
    return digest.hexdigest()


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    if done.returncode != 0 or "ngspice" not in done.stdout:
        raise RunError("ngspice --version gave no version")
    return done.stdout.strip()


def run_key(text, folder, outputs, environment=None, set_by_deck=()):
    """set_by_deck names SIGNOFF_ variables whose values the deck writes itself, so that runs of one bench
    at several at-points share the decks that do not depend on them"""
    environment = os.environ if environment is None else environment
    digest = hashlib.sha256()
    digest.update(text_digest(text, folder).encode())
    for name in sorted(environment):
        if name.startswith("SIGNOFF_") and name not in PATH_VARIABLES and name not in set_by_deck:
            digest.update(f"{name}={environment[name]}\n".encode())
    init = environment.get("SPICE_USERINIT_DIR")
    if init:
        start_up = Path(init) / ".spiceinit"
        settings = start_up.read_text() if start_up.exists() else "no start-up file"
        digest.update(settings.encode())
        for model in re.findall(r"(?m)^\s*(?:pre_)?osdi\s+(\S+)", settings):
            try:
                digest.update(hashlib.sha256(Path(model.strip("'\"")).read_bytes()).digest())
            except OSError as error:
                raise RunError(f"cannot read {model}, which the start-up file loads ({error.strerror})") from None
    digest.update(ngspice_version().encode())
    digest.update(" ".join(outputs).encode())
    return digest.hexdigest()[:32]


def simulate(name, text, folder, outputs=(), runs=RUNS, set_by_deck=()):
    """run the deck text once for its key, or wait for the bench that runs it; copies the outputs and
    the log into folder and returns the log"""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    key = run_key(text, folder, outputs, set_by_deck=set_by_deck)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    kept = runs / key
    with open(runs / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / MANIFEST).exists():
            source = "kept"
        else:
            _run(name, text, kept, outputs, folder)
            source = "ran"
        for output in outputs:
            shutil.copyfile(kept / output, folder / output)
        log = (kept / "ngspice.log").read_text()
    (folder / f"{name}.log").write_text(log)
    (folder / f"{name}.run").write_text(f"key {key}\n{source} in {kept}\n")
    return log


def _run(name, text, kept, outputs, folder):
    # each attempt works in a folder of its own and is moved under its key only once complete, so a killed
    # run, or an orphaned ngspice still writing, never leaves a result there
    work = kept.with_name(f"{kept.name}.{os.getpid()}")
    shutil.rmtree(work, ignore_errors=True)
    shutil.rmtree(kept, ignore_errors=True)
    work.mkdir()
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True, cwd=work,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (work / "ngspice.log").write_text(log)
    (folder / f"{name}.log").write_text(log)
    missing = [output for output in outputs if not (work / output).is_file()]
    if done.returncode != 0 or FAILURE.search(log) or missing:
        failed = work.with_name(f"{kept.name}.failed")
        shutil.rmtree(failed, ignore_errors=True)
        work.rename(failed)
        raise RunError(f"ngspice failed in {name}" + (f", no {' '.join(missing)}" if missing else "")
                       + f", see {failed / 'ngspice.log'}")
    (work / MANIFEST).write_text("".join(f"{output}\n" for output in outputs))
    work.rename(kept)


def tone_deck(source, folder):
    """a tone deck of bench/ made runnable from a command bench: the header ahead of its decoder delay,
    every include absolute, and the decoder front written into folder with the project's root; returns
    the text and the name of the data file it writes"""
    folder = Path(folder)
    text = (ROOT / source).read_text()
    front = (ROOT / "bench/decoder_front.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "decoder_front.sp").write_text(front)
    out = []
    for line in text.splitlines():
        if line.startswith(".param tclkq"):
            out += [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", line]
        elif line.startswith(".include bench/decoder_front.sp"):
            out.append(f".include {folder / 'decoder_front.sp'}")
        elif line.startswith(".include "):
            out.append(f".include {ROOT / line.split()[1]}")
        else:
            out.append(line)
    if not any(line.startswith(".include " + os.environ["SIGNOFF_HEADER"]) for line in out):
        raise RunError(f"{source} has no .param tclkq line to place the header before")
    written = re.findall(r"(?m)^wrdata\s+(\S+)", text)
    if len(written) != 1:
        raise RunError(f"{source} writes {len(written)} wrdata files, not one")
    return "\n".join(out) + "\n", written[0]
