import os
import threading

import pytest

import shared_run
from conftest import ROOT

# stands in for ngspice: counts its runs, sleeps as long as the deck says, writes out.dat unless the
# deck asks it to fail
FAKE = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "ngspice-fake : Circuit level simulation program"; exit 0; fi
echo run >> "$FAKE_COUNT"
deck="$2"
sleep "$(sed -n 's/^\\* sleep //p' "$deck")"
if grep -q '^\\* fail' "$deck"; then echo "Error: no such device"; exit 1; fi
if grep -q '^\\* killed' "$deck"; then kill -9 $$; fi
grep -c . "$deck" > out.dat
echo "power_mw = 2.5e+01"
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_COUNT", str(tmp_path / "count"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def runs(tmp_path):
    count = tmp_path / "count"
    return len(count.read_text().split()) if count.exists() else 0


def bench_folder(tmp_path, name, included="r1 a 0 1k\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "part.sp").write_text(f"* part written by bench {name}\n{included}")
    return folder


def deck(folder, extra=""):
    return f"* tone of bench {folder.name}\n.include {folder / 'part.sp'}\n{extra}* sleep 0\n.end\n"


# the same deck written by two benches into their own folders is one run
def test_second_bench_reads_the_kept_run(fake):
    first, second = bench_folder(fake, "sfdr"), bench_folder(fake, "model")
    log = shared_run.simulate("tone", deck(first), first, ["out.dat"], runs=fake / "runs")
    assert "power_mw" in log
    assert shared_run.simulate("tone", deck(second), second, ["out.dat"], runs=fake / "runs") == log
    assert runs(fake) == 1
    assert (second / "out.dat").read_text() == (first / "out.dat").read_text()
    assert (first / "tone.run").read_text().splitlines()[1].startswith("ran")
    assert (second / "tone.run").read_text().splitlines()[1].startswith("kept")


@pytest.mark.parametrize("change", ["included", "deck", "corner", "outputs"])
def test_any_change_of_what_the_run_reads_runs_again(fake, monkeypatch, change):
    first = bench_folder(fake, "sfdr")
    shared_run.simulate("tone", deck(first), first, ["out.dat"], runs=fake / "runs")
    second = bench_folder(fake, "model", "r1 a 0 1.1k\n" if change == "included" else "r1 a 0 1k\n")
    text = deck(second, "c1 a 0 1p\n" if change == "deck" else "")
    outputs = ["out.dat", "power.dat"] if change == "outputs" else ["out.dat"]
    if change == "corner":
        monkeypatch.setenv("SIGNOFF_TEMP", "85")
    if change == "outputs":
        with pytest.raises(shared_run.RunError, match="no power.dat"):
            shared_run.simulate("tone", text, second, outputs, runs=fake / "runs")
    else:
        shared_run.simulate("tone", text, second, outputs, runs=fake / "runs")
    assert runs(fake) == 2


def test_the_decoder_binary_is_part_of_the_key(fake):
    binary = fake / "decoder.vvp"
    binary.write_bytes(b"first build")
    text = f'.model decoder d_cosim simulation="ivlng" sim_args=["{binary}"]\n'
    before = shared_run.text_digest(text, fake)
    binary.write_bytes(b"second build")
    assert shared_run.text_digest(text, fake) != before
    binary.unlink()
    with pytest.raises(shared_run.RunError, match="d_cosim"):
        shared_run.text_digest(text, fake)


def test_missing_include_fails(fake):
    folder = bench_folder(fake, "sfdr")
    with pytest.raises(shared_run.RunError, match="cannot read"):
        shared_run.simulate("tone", f".include {fake / 'absent.sp'}\n* sleep 0\n", folder, ["out.dat"],
                            runs=fake / "runs")
    assert runs(fake) == 0


# a failed or killed run keeps nothing under its key, so the next bench to ask runs it again
@pytest.mark.parametrize("how", ["fail", "killed"])
def test_failed_run_leaves_no_result(fake, how):
    folder = bench_folder(fake, "sfdr")
    text = deck(folder, f"* {how}\n")
    for _ in range(2):
        with pytest.raises(shared_run.RunError, match="ngspice failed"):
            shared_run.simulate("tone", text, folder, ["out.dat"], runs=fake / "runs")
    assert runs(fake) == 2
    assert not any(path.is_dir() and len(path.name) == 32 for path in (fake / "runs").iterdir())
    assert "tone.log" in os.listdir(folder)


# two benches asking at once: one runs, the other waits on the lock and reads its result
def test_concurrent_benches_run_once(fake):
    folders = [bench_folder(fake, name) for name in ("sfdr", "model", "model_blocks")]
    texts = [deck(folder).replace("* sleep 0", "* sleep 1") for folder in folders]
    logs = {}

    def ask(index):
        logs[index] = shared_run.simulate("tone", texts[index], folders[index], ["out.dat"], runs=fake / "runs")

    threads = [threading.Thread(target=ask, args=(index,)) for index in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runs(fake) == 1
    assert len(set(logs.values())) == 1
    sources = sorted((folder / "tone.run").read_text().split()[2] for folder in folders)
    assert sources == ["kept", "kept", "ran"]


# the tone decks as the sfdr and model benches build them: header ahead of the decoder delay, includes absolute
@pytest.mark.parametrize("source, data, cycles", [("bench/sfdr.sp", "sfdr.dat", 11), ("bench/sfdr49.sp", "sfdr49.dat", 49)])
def test_tone_decks_of_both_tones(tmp_path, monkeypatch, source, data, cycles):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text, written = shared_run.tone_deck(source, tmp_path)
    assert written == data
    lines = text.splitlines()
    header = lines.index(".include /run/header.spice")
    assert lines[header + 1] == ".include /run/cells.spice"
    assert lines[header + 2].startswith(".param tclkq")
    assert lines.index(".param vdd=1.8 vddio=3.3 iref=50u") < header
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    assert all(path.startswith("/") for path in includes)
    assert str(tmp_path / "decoder_front.sp") in includes
    assert str(ROOT / f"bench/stimulus/tone{cycles}.sp") in includes
    assert "$ROOT" not in (tmp_path / "decoder_front.sp").read_text()


@pytest.mark.parametrize("body, message", [
    ("* tone\n.include bench/supplies.sp\nwrdata tone.dat v(outp) v(outn)\n", "no .param tclkq"),
    ("* tone\n.param tclkq=1n\nwrdata a.dat v(outp)\nwrdata b.dat v(outn)\n", "2 wrdata files"),
])
def test_tone_deck_refused(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "tone.sp").write_text(body)
    (tmp_path / "bench" / "decoder_front.sp").write_text("* front\n")
    monkeypatch.setattr(shared_run, "ROOT", tmp_path)
    with pytest.raises(shared_run.RunError, match=message):
        shared_run.tone_deck("bench/tone.sp", tmp_path)
