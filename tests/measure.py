import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]


def run_measure(module, path, *arguments):
    """Runs a measure as signoff's post step does, and returns the result and its figures."""
    command = [sys.executable, "-m", module, str(path), *arguments]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures
