import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from efset import files, stop

ROOT = Path(__file__).resolve().parent.parent
STEP = ROOT / "tests" / "cases" / "stop" / "step.py"
# polls of 0.05 s
READY = 300
ENDED = 100


def spice_runs(folder):
    """pids of the ngspice processes working in folder"""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def children(pid):
    found = []
    for entry in Path("/proc").glob("[0-9]*/stat"):
        try:
            if int(entry.read_text().rsplit(")", 1)[1].split()[1]) == pid:
                found.append(int(entry.parent.name))
        except (OSError, IndexError, ValueError):
            continue
    return found


def gone(pid, name):
    """pid has ended (a zombie whose parent has not reaped it counts as ended) or is another program now"""
    try:
        stat = (Path("/proc") / str(pid) / "stat").read_text()
    except OSError:
        return True
    return stat[stat.index("(") + 1:stat.rindex(")")] != name or stat[stat.rindex(")") + 2] == "Z"


def spawned(pid):
    """the process-pool workers among pid's children, not the resource tracker"""
    found = []
    for child in children(pid):
        try:
            if b"spawn_main" in (Path("/proc") / str(child) / "cmdline").read_bytes():
                found.append(child)
        except OSError:
            continue
    return found


def temporaries(folder):
    """temporary files and folders in folder and below"""
    return sorted(str(Path(where) / name) for where, folders, names in os.walk(folder) for name in folders + names
                  if name.endswith(".tmp"))


def outputs(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.suffix in (".out", ".raw"))


def complete(path):
    """an .out ends as ngspice ends a batch run of a .control section; a binary raw file holds every point its header
    announces"""
    data = path.read_bytes()
    if path.suffix == ".out":
        return data.decode().rstrip().endswith("Note: Simulation executed from .control section")
    head, mark, body = data.partition(b"Binary:\n")
    fields = dict(line.split(": ", 1) for line in head.decode().splitlines() if ": " in line)
    return mark != b"" and len(body) == int(fields["No. Variables"]) * int(fields["No. Points"]) * 8


def title(path):
    return next(line for line in path.read_text(errors="replace").splitlines() if line.startswith("Title: "))[7:]


def until(check, tries):
    for _ in range(tries):
        if check():
            return True
        time.sleep(0.05)
    return False


def interrupted(tmp_path, send, number, script=STEP, arguments=(), ready=None):
    """Starts script (step.py), waits until ready() (its two ngspice runs and both open outputs), sends number with
    send(pid) and returns the exit status, stdout, stderr, seconds to exit and the pids that had to end."""
    process = subprocess.Popen([sys.executable, str(script), str(tmp_path), *arguments], cwd=tmp_path,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    out = tmp_path / "out"
    ready = ready or (lambda: len(spice_runs(tmp_path)) == 2 and len(temporaries(out)) == 2)
    try:
        ready = until(ready, READY)
        assert ready, f"step.py did not start its runs: {spice_runs(tmp_path)} {temporaries(tmp_path)}"
        runs = spice_runs(tmp_path)
        workers = spawned(process.pid)
        sent = time.monotonic()
        send(process.pid, number)
        until(lambda: process.poll() is not None, ENDED)
        seconds = time.monotonic() - sent
        stdout, stderr = process.communicate(timeout=30)
        return process.returncode, stdout, stderr, seconds, runs, workers
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        for pid in spice_runs(tmp_path):
            os.kill(pid, signal.SIGKILL)


def whole(tmp_path, pids):
    """nothing of the step is left: no process, no temporary file, no half-written output, nothing cached"""
    assert [pid for pid in pids if not gone(pid, "ngspice") and not gone(pid, "python")] == []
    assert spice_runs(tmp_path) == []
    assert temporaries(tmp_path) == []
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == []
    assert not (tmp_path / "cache").exists() or list((tmp_path / "cache").iterdir()) == []
    # both runs were killed, so neither may leave an output
    assert outputs(tmp_path / "runs") == []


def to_group(pid, number):
    os.killpg(pid, number)


@pytest.mark.ngspice
def test_interrupt_of_the_process(tmp_path):
    status, stdout, stderr, seconds, runs, workers = interrupted(tmp_path, os.kill, signal.SIGINT)
    assert status == 130, stderr
    assert stderr == "efset: interrupted; 2 ngspice runs and 1 worker process ended\n"
    assert stdout == ""
    assert seconds < 5
    assert len(runs) == 2 and len(workers) == 1
    whole(tmp_path, runs + workers)


@pytest.mark.ngspice
def test_interrupt_of_the_process_group(tmp_path):
    # as a terminal sends Ctrl-C: to efset, its pool worker and the resource tracker at once
    status, stdout, stderr, seconds, runs, workers = interrupted(tmp_path, to_group, signal.SIGINT)
    assert status == 130, stderr
    assert stderr == "efset: interrupted; 2 ngspice runs and 1 worker process ended\n"
    assert "Traceback" not in stderr and stdout == ""
    assert seconds < 5
    whole(tmp_path, runs + workers)


@pytest.mark.ngspice
def test_termination(tmp_path):
    status, stdout, stderr, seconds, runs, workers = interrupted(tmp_path, os.kill, signal.SIGTERM)
    assert status == 143, stderr
    assert stderr == "efset: terminated; 2 ngspice runs and 1 worker process ended\n"
    assert seconds < 5
    whole(tmp_path, runs + workers)


OUTPUTS = STEP.parent / "outputs.py"
SIGNALS = [(os.kill, signal.SIGINT, 130, "interrupted"), (to_group, signal.SIGINT, 130, "interrupted"),
           (os.kill, signal.SIGTERM, 143, "terminated")]


def written(tmp_path, name, deck):
    """files called name under tmp_path/runs that deck has begun to write"""
    first = (STEP.parent / deck).read_text().splitlines()[0].lower()
    found = []
    for path in (tmp_path / "runs").rglob(name):
        try:
            if first in path.read_text(errors="replace").lower():
                found.append(path)
        except OSError:
            continue
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("stage", ["running", "writing"])
@pytest.mark.parametrize("send, number, status, word", SIGNALS, ids=["process", "process_group", "termination"])
def test_an_interrupted_run_leaves_no_partial_output(tmp_path, stage, send, number, status, word):
    # runs of the same name ended before in both run folders, so the interrupted ones would replace their outputs
    if stage == "running":
        ready = lambda: len(spice_runs(tmp_path)) == 2 and len(written(tmp_path, "stop_wave.raw", "slow_wave.sp")) == 2
        ended = 2
    else:
        ready = lambda: len(written(tmp_path, "stop_slow.out", "later.sp")) == 2
        ended = 0
    result, stdout, stderr, seconds, runs, _ = interrupted(tmp_path, send, number, OUTPUTS, [stage], ready)
    assert result == status, stderr
    assert stderr == f"efset: {word}; {ended} ngspice runs ended\n"
    assert stdout == "" and seconds < 5
    assert [pid for pid in runs if not gone(pid, "ngspice")] == [] and spice_runs(tmp_path) == []
    assert temporaries(tmp_path) == []
    assert not (tmp_path / "cache").exists() or list((tmp_path / "cache").iterdir()) == []

    earlier = (STEP.parent / "earlier.sp").read_text().splitlines()[0]
    for side in "ab":
        folder = tmp_path / "runs" / side / "worker0"
        assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "stop_slow.out", "stop_slow.sp",
                                                                  "stop_wave.raw"]
        assert all(complete(path) for path in outputs(folder)), outputs(folder)
        text = (folder / "stop_slow.out").read_text()
        assert f"Circuit: {earlier}" in text and "v(b) = 5.000000e-01" in text
        assert title(folder / "stop_wave.raw") == earlier


def test_complete_tells_a_cut_output_from_a_whole_one(tmp_path):
    out = tmp_path / "run.out"
    out.write_text("v(b) = 5.000000e-01\nNote: Simulation executed from .control section \n")
    assert complete(out)
    out.write_text("v(b) = 5.000000e-01\nNote: Simulation executed from .control")
    assert not complete(out)
    raw = tmp_path / "run.raw"
    head = b"Title: * run\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(b)\tvoltage\nBinary:\n"
    raw.write_bytes(head + bytes(48))
    assert complete(raw)
    raw.write_bytes(head + bytes(47))
    assert not complete(raw)
    raw.write_bytes(head + bytes(49))
    assert not complete(raw)
    raw.write_bytes(head[:-8])
    assert not complete(raw)


def test_the_handler_removes_a_run_folder_after_its_run_has_ended(tmp_path):
    # the shell keeps appending to a file in the folder until it is killed
    code = ("import os, signal, sys, threading, time\nfrom pathlib import Path\nfrom efset import stop\n"
            "stop.install()\nfolder = stop.open_folder(sys.argv[1], '.run.')\n"
            "threading.Thread(target=stop.run, args=(['sh', '-c', 'while :; do echo x >> half.raw; done'],),"
            " kwargs={'cwd': folder}, daemon=True).start()\n"
            "while not (folder / 'half.raw').exists():\n    time.sleep(0.01)\n"
            "os.kill(os.getpid(), signal.SIGTERM)\ntime.sleep(60)\n")
    if shutil.which("sh") is None:
        pytest.fail("sh is not on PATH")
    done = subprocess.run([sys.executable, "-c", code, str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stdout, done.stderr) == (143, "", "efset: terminated; 0 ngspice runs and 1 sh run ended\n")
    assert list(tmp_path.iterdir()) == []


def status_mask(pid, field):
    line = next(line for line in (Path("/proc") / str(pid) / "status").read_text().splitlines() if line.startswith(field))
    return int(line.split()[1], 16)


def test_pool_workers_ignore_sigint_and_end_on_sigterm(tmp_path, capfd, monkeypatch):
    monkeypatch.syspath_prepend(str(STEP.parent))
    import step

    target = tmp_path / "worker.csv"
    with stop.process_pool(1) as pool:
        pid = pool.submit(os.getpid).result()
        bit = 1 << (signal.SIGINT - 1)
        assert status_mask(pid, "SigIgn") & bit and not status_mask(pid, "SigBlk") & bit
        assert status_mask(pid, "SigCgt") & 1 << (signal.SIGTERM - 1)
        os.kill(pid, signal.SIGINT)
        assert pool.submit(os.getpid).result() == pid

        held = pool.submit(step.hold, target, 600)
        assert until(lambda: temporaries(tmp_path) != [], READY), "the worker did not open its output"
        os.kill(pid, signal.SIGTERM)
        with pytest.raises(BrokenProcessPool):
            held.result(timeout=30)
    assert gone(pid, "python")
    assert temporaries(tmp_path) == [] and not target.exists()
    err = capfd.readouterr().err
    assert "Traceback" not in err and "KeyboardInterrupt" not in err and "efset:" not in err


def test_summary_names_each_program():
    assert stop._summary({}, 0) == "0 ngspice runs"
    assert stop._summary({"ngspice": 1}, 2) == "1 ngspice run and 2 worker processes"
    assert stop._summary({"magic": 1, "ngspice": 3, "netgen": 2}, 0) == "3 ngspice runs, 1 magic run and 2 netgen runs"


def test_run_ends_the_process_group_on_time_out(tmp_path):
    # a shell that leaves a child behind: the whole group must end, not the shell alone
    if shutil.which("sleep") is None:
        pytest.fail("sleep is not on PATH")
    start = time.monotonic()
    with pytest.raises(subprocess.TimeoutExpired):
        stop.run(["sh", "-c", f"sleep 600 & echo $! > {tmp_path / 'child'}; wait"], timeout=1)
    assert time.monotonic() - start < 10
    child = int((tmp_path / "child").read_text())
    assert until(lambda: gone(child, "sleep"), ENDED)
    assert stop._runs == {}


@pytest.mark.ngspice
def test_interrupt_of_efset_qcrit(tmp_path):
    # a working copy that reads the extracted netlists and device tables of the repository and has a cache of its
    # own, so that the bisection runs ngspice at once
    if not (ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_8.spice").is_file():
        pytest.fail("build/extracted has no inv_8 netlist; run efset extract")
    shutil.copy(ROOT / "cells.toml", tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "extracted").symlink_to(ROOT / "build" / "extracted")
    (tmp_path / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    process = subprocess.Popen([sys.executable, "-m", "efset", "--config", "cells.toml", "qcrit", "inv_8"], cwd=tmp_path,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        assert until(lambda: spice_runs(tmp_path) != [], READY), "efset qcrit started no ngspice run"
        runs = spice_runs(tmp_path)
        os.killpg(process.pid, signal.SIGINT)
        until(lambda: process.poll() is not None, ENDED)
        stdout, stderr = process.communicate(timeout=30)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        for pid in spice_runs(tmp_path):
            os.kill(pid, signal.SIGKILL)
    assert process.returncode == 130, stderr
    lines = stderr.splitlines()
    assert "Traceback" not in stderr and sum(line.startswith("efset: interrupted") for line in lines) == 1
    assert re.fullmatch(r"efset: interrupted; \d+ ngspice runs? ended", lines[-1]), stderr
    assert all(gone(pid, "ngspice") for pid in runs) and spice_runs(tmp_path) == []
    assert temporaries(tmp_path) == []
    assert not (tmp_path / "results").exists()


def test_signal_inside_the_guard_waits_for_its_end():
    # a Popen or rename on the main thread finishes, so that the handler knows the child or the file
    code = ("import os, signal\nfrom efset import stop\nstop.install()\n"
            "with stop._guarded():\n    os.kill(os.getpid(), signal.SIGINT)\n    print('inside', flush=True)\n"
            "print('after', flush=True)\n")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stdout, done.stderr) == (130, "inside\n", "efset: interrupted; 0 ngspice runs ended\n")


def test_a_signal_inside_together_waits_for_the_last_rename(tmp_path, monkeypatch):
    ended = []
    monkeypatch.setattr(stop, "_end", ended.append)
    monkeypatch.setattr(stop, "_pending", None)
    first, second = tmp_path / "first", tmp_path / "second"
    with stop.together():
        with files.replacing(first) as handle:
            handle.write("new")
        stop._on_signal(signal.SIGINT, None)
        assert ended == []
        with files.replacing(second) as handle:
            handle.write("new")
        assert ended == []
    assert ended == [signal.SIGINT]
    assert first.read_text() == second.read_text() == "new"
