# ------------------------------------------------------------------------------
# conftest.py
# Paths and the post-script runner for the tests
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                self.figures[name] = float(value)


@pytest.fixture
def post(tmp_path):
    """Run python3 -m duilex.post from the repository root, as signoff does."""
    def run(*args, vdd=None):
        env = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_DIR=str(tmp_path),
                   SIGNOFF_CORNER="tt")
        env.pop("SIGNOFF_VDD", None)
        if vdd is not None:
            env["SIGNOFF_VDD"] = str(vdd)
        process = subprocess.run([sys.executable, "-m", "duilex.post", *map(str, args)],
                                 cwd=ROOT, env=env, capture_output=True, text=True,
                                 timeout=60)
        return Result(process)
    return run


@pytest.fixture
def failed():
    """Check that a run failed with one line on stderr and no figure."""
    def check(result):
        assert result.code != 0
        assert result.stdout.strip() == ""
        lines = result.stderr.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith("duilex.post")
    return check
