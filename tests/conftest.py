import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# THREADS
# A test that runs tools side by side (deck runs, signoff's ngspice runs, the kit's DRC) runs
# THREADS of them. Under pytest-xdist that is the worker's share of the CPU affinity's cores, at
# least two, because the few such tests are the longest.
XDIST = "PYTEST_XDIST_WORKER" in os.environ
CORES = len(os.sched_getaffinity(0))
THREADS = min(CORES, max(2, CORES // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))))


# LONG TESTS FIRST
# pytest-xdist hands out single tests in collection order, so a test marked long is moved to the
# front, to avoid one long test running alone at the end.
def pytest_configure(config):
    config.addinivalue_line("markers", "long: a test of many seconds, started first")


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("long") is None)


def run(args, **kw):
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, encoding="utf-8", **kw)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """build/gds of every cell, made afresh in a temporary folder (once in each xdist worker,
    because the build takes well under a second)."""
    out = tmp_path_factory.mktemp("gds")
    r = run([sys.executable, "-m", "kw.build", "--cells", "all", "--out", str(out)])
    assert r.returncode == 0, r.stderr
    return out


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


def run_bench(folder, title, bench, model, params):
    """Runs bench with `.param vdd=3.3`, the params and the stand-in model (a file, a list of
    files, or None for none) in front, in folder. Returns (figures, log, exit code); a name printed
    without a value maps to None, and a garbled number raises."""
    parts = [f"* {title}\n", ".param vdd=3.3\n"]
    if model:
        parts.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n")
        for path in [model] if isinstance(model, (str, os.PathLike)) else model:
            with open(path, encoding="utf-8") as f:
                parts.append(f.read())
    with open(bench, encoding="utf-8") as f:
        # signoff reads $ROOT as the project's folder, so the stand-in runs do too
        parts.append(f.read().replace("$ROOT", ROOT))
    deck = folder / "run.sp"
    deck.write_text("".join(parts), encoding="utf-8")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m[1]] = float(m[2]) if m[2] else None
    return figures, r.stdout + r.stderr, r.returncode


def assert_clean(log, code):
    assert code == 0, log
    assert not [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)], log
