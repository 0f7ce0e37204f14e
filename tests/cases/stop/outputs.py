import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from efset import stop
from efset.spice.runner import Runner

HERE = Path(__file__).parent


class Stalling:
    """A file handle that writes half of the text, flushes it and waits, so that the step is ended in the middle of
    writing an .out."""

    def __init__(self, handle):
        self.handle = handle

    def __enter__(self):
        return self

    def __exit__(self, *details):
        return self.handle.__exit__(*details)

    def write(self, text):
        self.handle.write(text[:len(text) // 2])
        self.handle.flush()
        time.sleep(600)


def stall_on_out():
    opened = stop.open_temporary

    def open_temporary(path, mode="w", **options):
        handle = opened(path, mode, **options)
        return Stalling(handle) if Path(path).suffix == ".out" else handle

    stop.open_temporary = open_temporary


def main(folder, stage):
    """Two runs named stop_slow end at once in runs/a and runs/b, then two more of the same name are interrupted:
    while ngspice runs slow_wave.sp (stage running) or while the runner writes the .out of later.sp (stage writing)."""
    stop.install()
    earlier = [Runner(folder=folder / "runs" / side, cache=None, workers=1) for side in "ab"]
    for runner in earlier:
        runner.run("stop_slow", (HERE / "earlier.sp").read_text())

    if stage == "writing":
        deck = (HERE / "later.sp").read_text()
        stall_on_out()
    else:
        deck = (HERE / "slow_wave.sp").read_text()
    later = [Runner(folder=folder / "runs" / side, cache=folder / "cache", workers=1) for side in "ab"]
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda runner: runner.run("stop_slow", deck), later))
    print("step finished without an interrupt")


if __name__ == "__main__":
    main(Path(sys.argv[1]), sys.argv[2])
