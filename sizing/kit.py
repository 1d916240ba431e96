"""ngspice runs on the kit's models for the sizing tables."""

import contextlib
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@contextlib.contextmanager
def scratch():
    """A folder with the kit's ngspice start-up file, removed afterwards."""
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        yield folder


def ngspice(folder, name, text, what):
    """Run one deck in the folder and return the run, or stop with its log."""
    (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        sys.exit(f"ngspice failed on {what}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run
