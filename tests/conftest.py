import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def run(args, **kw):
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, encoding="utf-8", **kw)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """build/gds of every cell, made afresh in a temporary folder."""
    out = tmp_path_factory.mktemp("gds")
    r = run([sys.executable, "-m", "kw.build", "--cells", "all", "--out", str(out)])
    assert r.returncode == 0, r.stderr
    return out
