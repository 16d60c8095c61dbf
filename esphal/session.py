# ---------------------------------------------------------------------------
# session.py : one ngspice run steered step by step through its pipe
# ---------------------------------------------------------------------------

import queue
import re
import subprocess
import threading
import time

from .ngspice import ERROR, SimulationError

MARKER = "@@esphal-ready@@"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Session:
    """An ngspice run in pipe mode that stops at chosen times, is read and altered, and resumes."""

    def __init__(self, setup, name, text, minutes=60):
        self.setup = setup
        self.name = name
        self.deadline = time.monotonic() + minutes * 60
        self.started = False
        path = setup.folder / f"{name}.sp"
        path.write_text(text)
        self.log = open(setup.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=setup.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self._exchange([])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _exchange(self, commands):
        """Send commands, then collect the output up to the marker."""
        for command in commands + [f"echo {MARKER}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            remaining = self.deadline - time.monotonic()
            if remaining <= 0:
                self.close()
                raise SimulationError(f"{self.name}: ngspice ran out of time")
            try:
                line = self.lines.get(timeout=remaining)
            except queue.Empty:
                continue
            if line is None:
                raise SimulationError(f"{self.name}: ngspice ended early; see its log")
            self.log.write(line)
            self.log.flush()
            # ngspice repeats each command it reads, so only the echo's output counts
            if MARKER in line and "echo" not in line:
                break
            output.append(line)
        text = "".join(output)
        errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if errors:
            self.close()
            raise SimulationError(f"{self.name}: {errors[0]}; see {self.setup.folder / self.name}.log")
        return text

    def run_to(self, moment):
        """Simulate up to the first time point after moment."""
        start = "resume" if self.started else "run"
        self.started = True
        text = self._exchange([f"stop when time > {moment:.9g}", start, "delete all"])
        if "condition met" not in text:
            raise SimulationError(f"{self.name}: the run ended before {moment:.3g} s")

    def value(self, expression):
        """An expression of vectors at the last time point."""
        text = self._exchange([f"let esphal_probe = {expression}", "print esphal_probe[length(esphal_probe) - 1]"])
        match = re.search(rf"(?m)^esphal_probe\[.*\]\s*=\s*({NUMBER})\s*$", text)
        if not match:
            raise SimulationError(f"{self.name}: no value for {expression}")
        return float(match[1])

    def alter(self, source, value):
        self._exchange([f"alter {source} dc={value:.9g}"])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=20)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()
