"""Run folders: one per worker, under build/run/<worker>/<job>."""
import os

from .kit import REPO


def run_dir(worker, job):
    base = os.environ.get("UPDUO_RUN", os.path.join(REPO, "build", "run"))
    d = os.path.join(base, worker, job)
    os.makedirs(d, exist_ok=True)
    return d


def write_spiceinit(folder):
    """ngspice settings for one thread per run (see shared toolchain notes)."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
