import re
import subprocess
from pathlib import Path

# Lines of an ngspice log that void a run
FAILURES = re.compile(r"(?im)^.*(timestep too small|error[: ]|simulation interrupted|no simulations run).*$")


def run_deck(folder, name, text, pdk_root, spiceinit=None):
    """Writes a deck into its own folder with the kit's spinit, or the start-up lines given, and runs
    ngspice there; returns the result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    if spiceinit is None:
        spiceinit = (Path(pdk_root) / "sky130A/libs.tech/combined/spinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result
