# ----------------------------------------------------------------------------
# runs.py  signoff sim runs and their printed figures
# ----------------------------------------------------------------------------

import math
import os
import re
import shlex
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


class Run:
    """One signoff sim command: its words, exit status, output and CPU seconds."""

    def __init__(self, argv, status, output, cpu_s):
        self.argv, self.status, self.output, self.cpu_s = argv, status, output, cpu_s

    @property
    def command(self):
        return shlex.join(str(word) for word in self.argv)


def start(argv, log):
    """Start a command with its output in the file log."""
    stream = open(log, "w", encoding="utf-8")
    process = subprocess.Popen([str(word) for word in argv], stdout=stream, stderr=subprocess.STDOUT)
    return process, stream


def run_all(commands, parallel=2):
    """Run (argv, log) pairs, at most parallel at once, and return their Runs in order."""
    if parallel < 1:
        raise RunError(f"parallel must be at least 1, not {parallel}")
    waiting = list(enumerate(commands))
    running, done = {}, {}
    while waiting or running:
        while waiting and len(running) < parallel:
            index, (argv, log) = waiting.pop(0)
            process, stream = start(argv, log)
            running[process.pid] = (index, argv, log, process, stream)

        # wait4 gives a command's own CPU time with that of every process it waited
        # for, so two commands can run at once and each keeps its own figure.
        pid, code, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        index, argv, log, process, stream = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(code)
        stream.close()
        output = Path(log).read_text(encoding="utf-8", errors="replace")
        done[index] = Run(argv, process.returncode, output, usage.ru_utime + usage.ru_stime)
    return [done[index] for index in range(len(commands))]


# ---------------------------------------------------------------- printed figures
def parse_figures(text, where):
    """{name: value} of 'name=value' words joined by commas, as signoff sim prints a run."""
    figures = {}
    for word in text.split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word.strip())
        if not match:
            raise RunError(f"{where}: cannot read {word.strip()!r} as name=number")
        value = float(match[2])
        if not math.isfinite(value):
            raise RunError(f"{where}: {match[1]} is not a finite number")
        figures[match[1]] = value
    return figures


def summary(output, label):
    """The text after 'label: ' on the line that signoff sim prints for a group of runs."""
    found = [line[len(label) + 2:] for line in output.splitlines() if line.startswith(label + ": ")]
    if len(found) != 1:
        raise RunError(f"signoff sim printed {len(found)} lines for {label!r}, not one")
    return found[0]


def rows(output):
    """The row verdict lines that signoff sim prints."""
    return [line for line in output.splitlines() if line.startswith("row ")]


def read_figures(path):
    """{name: value} of the 'name = value' lines of a post script's log."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if "=" not in line or line.startswith("note:"):
            continue
        match = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", line)
        if not match:
            raise RunError(f"{path}:{number}: cannot read {line!r} as name = number")
        value = float(match[2])
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {match[1]} is not a finite number")
        figures[match[1]] = value
    return figures
