"""One line on stderr per finished piece of a long step, so that a run of many minutes shows where it is."""
import sys
import time


def say(message):
    print(f"efset {time.strftime('%H:%M:%S')}: {message}", file=sys.stderr, flush=True)
