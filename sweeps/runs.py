"""Parallel signoff sim runs for the sweeps outside the sign-off run, each with its own CPU time."""

import os
import re
import subprocess
import time
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed)\b.*?: (.*)$")


def command(config, bench, corner, folder, defines=()):
    line = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder), "-j", "1"]
    for define in defines:
        line += ["-D", define]
    return line


def run_all(tasks, jobs):
    """Run (key, command, folder) tasks, jobs at a time; each key gets its folder, exit code and CPU time."""
    results, running, queue = {}, {}, list(tasks)
    while queue or running:
        while queue and len(running) < jobs:
            key, line, folder = queue.pop(0)
            folder.parent.mkdir(parents=True, exist_ok=True)
            log = open(f"{folder}.log", "w")
            process = subprocess.Popen(line, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (key, folder, time.time())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        key, folder, began = running.pop(pid)
        results[key] = {
            "folder": folder,
            "status": os.waitstatus_to_exitcode(status),
            "cpu_min": (usage.ru_utime + usage.ru_stime) / 60,
            "wall_min": (time.time() - began) / 60,
        }
    return results


def figures(folder, bench, corner):
    """name = value lines of a run: from its post script's log, or from ngspice's where it has none."""
    run = Path(folder) / "spec" / bench / corner
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return found


def rows(folder):
    """(row, met or missed, what signoff said) from a run's own output."""
    text = Path(f"{folder}.log").read_text(errors="replace") if Path(f"{folder}.log").exists() else ""
    return [match.groups() for match in map(ROW_LINE.match, text.splitlines()) if match]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
