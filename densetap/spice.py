"""ngspice batch runs"""

import os
import re
import subprocess
from pathlib import Path


def run(folder, deck, error, timeout=300, log=None, environment=None):
    """What ngspice printed for one deck in its own folder. Every failure raises the caller's error class."""
    folder = Path(folder)
    log = log or Path(deck).with_suffix(".log").name
    settings = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", **(environment or {}))
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=settings, timeout=timeout)
    except FileNotFoundError:
        raise error("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice did not finish {folder.name} within {timeout} s") from None

    # keep the log, then refuse a run that stopped or printed an error
    printed = done.stdout + done.stderr
    (folder / log).write_text(printed)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", printed):
        raise error(f"ngspice failed on {folder.name}, see {folder / log}")
    return done.stdout
