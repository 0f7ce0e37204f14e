import sys
import threading
import time


def say(message):
    print(f"efset {time.strftime('%H:%M:%S')}: {message}", file=sys.stderr, flush=True)


class Count:
    """Progress of one phase, told once per finished part as done over total and the time since the phase began;
    threads of one pool may share it."""

    def __init__(self, label, total, unit):
        self.label, self.total, self.unit = label, total, unit
        self.done = 0
        self.started = time.time()
        self._lock = threading.Lock()

    def add(self, count=1, note=""):
        with self._lock:
            self.done += count
            say(f"{self.label}: {self.done}/{self.total} {self.unit} done after {time.time() - self.started:.0f} s"
                + (f" ({note})" if note else ""))

    def each(self, work):
        """work, with the count told as each call returns."""
        def told(item):
            found = work(item)
            self.add()
            return found

        return told
