# ------------------------------------------------------------------------------
# eda.py
# Tool checks, logged runs and counts for the encoder
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ToolError(Exception):
    """A tool, file or printed figure that a script cannot do without."""


def require(tools=(), files=(), variables=()):
    missing = [f"tool {name}" for name in tools if shutil.which(name) is None]
    missing += [f"variable ${name}" for name in variables if not os.environ.get(name)]
    missing += [f"file {path}" for path in files if not (ROOT / path).is_file()]
    if missing:
        raise ToolError("missing " + ", ".join(missing))


def run(command, log, env=None):
    """Output of command, run from the project's root and kept in log."""
    log.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([str(word) for word in command], cwd=ROOT, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(done.stdout)
    if done.returncode:
        raise ToolError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return done.stdout


def counts(text, names):
    """Each of names printed exactly once in text as 'name = N'."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(.*?)\s*$", text):
        if name not in names:
            continue
        if name in found:
            raise ToolError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ToolError(f"{name} = '{value}' is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ToolError("no line for " + ", ".join(missing))
    return found


def main(script, measure):
    """Exit status of a script whose measure() returns its figures."""
    try:
        figures = measure()
    except (ToolError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0
