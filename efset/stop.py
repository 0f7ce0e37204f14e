import os
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from multiprocessing import active_children, resource_tracker, util
from multiprocessing.context import SpawnContext, SpawnProcess
from pathlib import Path

# polls before giving up
TRIES = 60
PAUSE = 0.05
WORDS = {signal.SIGINT: "interrupted", signal.SIGTERM: "terminated"}

# the handler takes the guard and keeps it until exit, so it never sees half a child start or half a temporary
# file change
_guard = threading.RLock()
_main_depth = 0
_pending = None
_runs = {}
_temporaries = set()
_loud = False


def install():
    """End the step on SIGINT or SIGTERM with one line on stderr and exit status 128 plus the signal."""
    global _loud
    if threading.current_thread() is not threading.main_thread():
        return
    _loud = True
    for number in WORDS:
        signal.signal(number, _on_signal)


def process_pool(workers):
    return ProcessPoolExecutor(workers, mp_context=_CONTEXT, initializer=_worker_started)


def run(command, timeout=None, **options):
    """subprocess.run in a session of its own, so a terminal's Ctrl-C reaches only efset, which ends the child's
    process group."""
    with _guarded():
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   text=True, start_new_session=True, **options)
        _runs[process] = Path(command[0]).name
    with process:
        try:
            out, err = process.communicate(timeout=timeout)
        except BaseException:
            _kill(process.pid)
            process.wait()
            raise
        finally:
            _runs.pop(process, None)
    return subprocess.CompletedProcess(process.args, process.returncode, out, err)


def open_temporary(path, mode="w", **options):
    """A new file that the handler removes if the process is ended while it is registered."""
    with _guarded():
        handle = open(path, mode, **options)
        _temporaries.add(Path(path))
    return handle


def open_folder(folder, prefix):
    """A new folder in folder that the handler removes, with everything in it, if the process is ended while it is
    registered."""
    with _guarded():
        path = Path(tempfile.mkdtemp(prefix=prefix, suffix=".tmp", dir=folder))
        _temporaries.add(path)
    return path


def discard_folder(path):
    """Remove the folder and forget it and every temporary registered inside it."""
    path = Path(path)
    with _guarded():
        shutil.rmtree(path, ignore_errors=True)
        _temporaries.difference_update([each for each in _temporaries if each.is_relative_to(path)])


def replace(temporary, path):
    with _guarded():
        os.replace(temporary, path)
        _temporaries.discard(Path(temporary))


def discard(temporary):
    with _guarded():
        Path(temporary).unlink(missing_ok=True)
        _temporaries.discard(Path(temporary))


@contextmanager
def _guarded():
    # a signal while the main thread holds the guard is only noted, and acted on at the outermost release
    global _main_depth
    main = threading.current_thread() is threading.main_thread()
    if main:
        _main_depth += 1
    try:
        with _guard:
            yield
    finally:
        if main:
            _main_depth -= 1
            if _main_depth == 0 and _pending is not None:
                _end(_pending)


@contextmanager
def together():
    """Several renames that an interrupt must not split: a signal meanwhile is acted on after the last."""
    with _guarded():
        yield


def _on_signal(number, frame):
    global _pending
    if _main_depth:
        _pending = number
        return
    _end(number)


def _worker_started():
    # a worker starts with SIGINT blocked (see _Worker); ignoring it also drops one that came meanwhile
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _on_signal)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


def _kill(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def _ended(pid):
    try:
        found, _ = os.waitpid(pid, os.WNOHANG)
    except ChildProcessError:
        return True
    return found == pid


def _end(number):
    try:
        _stop(number)
    finally:
        os._exit(128 + number)


def _stop(number):
    for each in WORDS:
        signal.signal(each, signal.SIG_IGN)
    # output of the other threads after this point would follow the closing line
    for stream in (sys.stdout, sys.stderr):
        # a closed or broken stream must not keep the step from ending
        try:
            stream.flush()
        except (OSError, ValueError):
            pass
    sys.stdout = sys.stderr = open(os.devnull, "w")
    for _ in range(TRIES):
        if _guard.acquire(blocking=False):
            break
        time.sleep(PAUSE)

    ended = Counter()
    killed = []
    for process, name in list(_runs.items()):
        if process.returncode is None and not _ended(process.pid):
            _kill(process.pid)
            killed.append(process.pid)
            ended[name] += 1
    workers = active_children()
    for worker in workers:
        worker.terminate()
    for _ in range(TRIES):
        killed = [pid for pid in killed if not _ended(pid)]
        if not killed and not any(worker.is_alive() for worker in workers):
            break
        time.sleep(PAUSE)
    # a killed run may still be writing into its folder until it has ended, so temporaries go after the wait
    for path in list(_temporaries):
        try:
            if path.is_dir() and not path.is_symlink():
                shutil.rmtree(path, ignore_errors=True)
            else:
                path.unlink(missing_ok=True)
        except OSError:
            pass
    # a worker deep in a compiled kernel has not reached its handler
    stuck = [worker for worker in workers if worker.is_alive()]
    for worker in stuck:
        worker.kill()
    for _ in range(TRIES):
        if not any(worker.is_alive() for worker in stuck):
            break
        time.sleep(PAUSE)

    if _loud:
        # without this the resource tracker warns of leaked semaphores of the process pools
        util._run_finalizers(0)
        os.write(2, f"efset: {WORDS[number]}; {_summary(ended, len(workers))} ended\n".encode())


def _summary(ended, workers):
    ended = {"ngspice": 0, **ended}
    parts = [f"{count} {name} run{'' if count == 1 else 's'}"
             for name, count in sorted(ended.items(), key=lambda pair: (pair[0] != "ngspice", pair[0]))]
    if workers:
        parts.append(f"{workers} worker process{'' if workers == 1 else 'es'}")
    return ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]


class _Worker(SpawnProcess):
    """A pool worker started with SIGINT blocked, so a Ctrl-C before its initializer prints no KeyboardInterrupt."""

    def start(self):
        # the tracker's first start unblocks SIGINT in the calling thread
        resource_tracker.ensure_running()
        with _guarded():
            blocked = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
            try:
                super().start()
            finally:
                signal.pthread_sigmask(signal.SIG_SETMASK, blocked)


class _Spawn(SpawnContext):
    Process = _Worker


_CONTEXT = _Spawn()
