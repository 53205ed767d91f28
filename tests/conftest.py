import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_ngspice(deck, folder, spiceinit=None):
    """Run plain ngspice in batch mode on a copy of a case deck; return its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = Path(folder)
    shutil.copy(CASES / deck, folder / deck)
    lines = ["set num_threads=1"] + (spiceinit or [])
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, HOME=str(folder)))
    return result.returncode, result.stdout + result.stderr
