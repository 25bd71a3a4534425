"""Runs a post script as the sign-off does and reads what it prints."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder, raw_name=None, source=None, environment=None):
    if source is not None:
        (folder / raw_name).write_bytes(source.read_bytes())
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "tools" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values
