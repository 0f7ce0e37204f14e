import sys
import time


def say(message):
    print(f"efset {time.strftime('%H:%M:%S')}: {message}", file=sys.stderr, flush=True)
