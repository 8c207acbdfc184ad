import subprocess
from pathlib import Path

from sfdr import circuit_spur_dbc, resample, sfdr_db, tone_codes
from wrdata import read_transient

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
TONE_START = 36e-9
TONE_PERIODS = 140

# the testbench samples every 125 ps and the model is exact at each of its own steps, so a step of 125 ps loses nothing
STEP_PS = 125
RUN_LIMIT_S = 300


class ModelError(RuntimeError):
    pass


def compile_model(folder):
    binary = Path(folder) / "tone_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/dac_model.sv"),
                           str(ROOT / "model/tone_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def run_codes(binary, folder, name, codes, parameters=None, periods=TONE_PERIODS):
    """run the model on a repeated code sequence; returns the path of its time, v(outp), v(outn) table"""
    folder = Path(folder)
    code_file = folder / f"{name}.codes"
    code_file.write_text("".join(f"{int(c)}\n" for c in codes))
    output = folder / f"{name}.dat"
    command = ["vvp", "-n", str(binary), f"+codes={code_file}", f"+output={output}", f"+periods={periods}",
               f"+model_step_ps={STEP_PS}"]
    if parameters is not None:
        command.append(f"+model_parameters={parameters}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run {name} took longer than {RUN_LIMIT_S} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"model run {name} failed, see {folder / name}.log")
    return output


def tone_figures(path, cycles):
    """SFDR, circuit-only spur and its bin of a tone record, as the sfdr bench measures them"""
    time, value = read_transient(path)
    samples = resample(time, value, TONE_START, PERIOD)
    spur, spur_bin = circuit_spur_dbc(samples, tone_codes(cycles), cycles)
    return sfdr_db(samples, cycles), spur, spur_bin


def model_tone(binary, folder, name, cycles, parameters=None):
    return tone_figures(run_codes(binary, folder, name, tone_codes(cycles), parameters), cycles)
