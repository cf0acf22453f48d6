import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, *arguments, run_folder=None, settings=None):
    """Run a post script as signoff does, with only the given run folder and settings."""
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_LEAD")}
    if run_folder is not None:
        environment["SIGNOFF_DIR"] = str(run_folder)
    environment.update(settings or {})
    return subprocess.run(
        [sys.executable, str(script), *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
