import glob
import os
import subprocess
import sys

from kw import kit

# run_drc.py logs these when a rule table's run or its results are left out of the merged database,
# and it still exits 0 when the rest is clean.
DROPPED = ("generated an exception", "Error parsing")


class DrcError(RuntimeError):
    """The kit's DRC wrote no results database, or one that cannot be read."""


def script():
    return os.path.join(kit.klayout_tech(), "drc", "run_drc.py")


def command(gds, topcell, run_dir, mp):
    # One KLayout thread per deck: run_drc.py gives every deck --density_thr threads (default all
    # cores), and KLayout 0.30.8 crashes now and then in the maximal deck's threaded deep mode.
    return [sys.executable, script(), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
            "--no_density", f"--mp={mp}", "--density_thr=1"]


def run(gds, topcell, run_dir, mp, log_name="run_drc.out"):
    """Runs the kit's DRC into run_dir after removing the results of an earlier run there.
    Returns the exit code and the path of the run's log."""
    os.makedirs(run_dir, exist_ok=True)
    for path in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(path)
    log_path = os.path.join(run_dir, log_name)
    with open(log_path, "w", encoding="utf-8") as log:
        proc = subprocess.run(command(gds, topcell, run_dir, mp), stdout=log, stderr=subprocess.STDOUT)
    return proc.returncode, log_path


def dropped(log_path):
    """Lines of a run's log saying that a rule table is missing from its results."""
    try:
        with open(log_path, encoding="utf-8", errors="replace") as f:
            return [ln.strip() for ln in f if any(d in ln for d in DROPPED)]
    except OSError as e:
        raise DrcError(f"log {log_path} cannot be read: {e}") from None


def results(run_dir):
    """The results databases of one run.

    run_drc.py writes one database per rule table (and one for sg13g2_maximal), then merges them
    into *_full.lyrdb and deletes the parts. The merged file is read alone whenever it exists,
    because a part left beside it would count its markers twice."""
    full = sorted(glob.glob(os.path.join(run_dir, "*_full.lyrdb")))
    return full or sorted(glob.glob(os.path.join(run_dir, "*.lyrdb")))


def _marker_box(item):
    for v in item.each_value():
        for test, get in (("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"), ("is_box", "box"),
                          ("is_edge", "edge"), ("is_path", "path")):
            if getattr(v, test)():
                return getattr(v, get)().bbox()
    return None


def markers(run_dir):
    """(rule, cell, box) of every marker of the run, the box in um (None for a marker without
    geometry)."""
    # klayout.db binds the geometry types that the markers' values return
    import klayout.db  # noqa: F401
    import klayout.rdb as rdb
    files = results(run_dir)
    if not files:
        raise DrcError(f"the kit's DRC wrote no results database in {run_dir}")
    out = []
    for path in files:
        r = rdb.ReportDatabase("drc")
        try:
            r.load(path)
        except RuntimeError as e:
            raise DrcError(f"results database {path} cannot be read: {e}") from None
        for item in r.each_item():
            rule = r.category_by_id(item.category_id()).name()
            cell = r.cell_by_id(item.cell_id()).name()
            out.append((rule, cell, _marker_box(item)))
    return out
