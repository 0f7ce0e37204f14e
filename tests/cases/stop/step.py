import sys
import time
from pathlib import Path

from efset import stop
from efset.files import replacing
from efset.spice.runner import Runner


def hold(path, rounds):
    with replacing(path) as handle:
        handle.write("half a row")
        handle.flush()
        for _ in range(rounds):
            time.sleep(0.1)
    return path


def main(folder):
    """A step as efset runs one: the handler installed, two ngspice runs of slow.sp on the runner, an output half
    written here and another in a process-pool worker."""
    stop.install()
    deck = (Path(__file__).parent / "slow.sp").read_text()
    runner = Runner(folder=folder / "runs", cache=folder / "cache", workers=2)
    with stop.process_pool(1) as pool, replacing(folder / "out" / "table.csv") as handle:
        handle.write("half a row")
        handle.flush()
        held = pool.submit(hold, folder / "out" / "worker.csv", 600)
        runner.run_all([("stop_slow_a", deck), ("stop_slow_b", deck)])
        held.result()
    print("step finished without an interrupt")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
