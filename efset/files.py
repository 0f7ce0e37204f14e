"""Writing an output so that the earlier one stays whole until its replacement is complete."""
import os
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def replacing(path, mode="w", **options):
    """Open a temporary file beside path; on a clean exit it takes path's place in one rename, on an error it
    is removed and path is left as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with temporary.open(mode, **options) as handle:
            yield handle
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    os.replace(temporary, path)


def write_text(path, text):
    with replacing(path) as handle:
        handle.write(text)
    return Path(path)
