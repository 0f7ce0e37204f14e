import os
import subprocess
import threading
from contextlib import contextmanager
from pathlib import Path

from . import stop


@contextmanager
def replacing(path, mode="w", **options):
    """A temporary file beside path: renamed over path on a clean exit, removed on an error or an interrupt."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        with stop.open_temporary(temporary, mode, **options) as handle:
            yield handle
    except BaseException:
        stop.discard(temporary)
        raise
    stop.replace(temporary, path)


@contextmanager
def scratch(folder, name):
    """A new folder in folder for the files of one job. It is removed with all it still holds on leaving, on an error
    or on an interrupt, so a file that is to stay must be moved out with keep."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = stop.open_folder(folder, f".{name}.")
    try:
        yield path
    finally:
        stop.discard_folder(path)


def keep(files, folder):
    """Move finished files into folder over any earlier ones of the same name. An interrupt never leaves some of them
    moved and some not."""
    with stop.together():
        for path in files:
            stop.replace(path, Path(folder) / Path(path).name)


def write_text(path, text):
    with replacing(path) as handle:
        handle.write(text)
    return Path(path)


def commit():
    """The commit that a written figure comes from, with '+changes' when tracked files differ from it."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=30)
        # a run's own outputs are no change to the code
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!results", ":!doc"],
                                 capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        return "unknown"
    if not done.stdout.strip():
        return "unknown"
    return done.stdout.strip() + ("+changes" if changed.stdout.strip() else "")
