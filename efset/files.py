"""Writing an output so that the earlier one stays whole until its replacement is complete."""
import os
import subprocess
import threading
from contextlib import contextmanager
from pathlib import Path

from . import stop


@contextmanager
def replacing(path, mode="w", **options):
    """Open a temporary file beside path; on a clean exit it takes path's place in one rename, on an error it
    is removed and path is left as it was. An interrupt of the process (efset/stop.py) removes it too."""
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


def write_text(path, text):
    with replacing(path) as handle:
        handle.write(text)
    return Path(path)


def commit():
    """The commit that a written figure comes from, with '+changes' when tracked files differ from it."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=30)
        # the outputs a run writes itself do not count as changes to the code that wrote them
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!results", ":!doc"],
                                 capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        return "unknown"
    if not done.stdout.strip():
        return "unknown"
    return done.stdout.strip() + ("+changes" if changed.stdout.strip() else "")
