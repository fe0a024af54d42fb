"""Planted faults: a patch (tests/cases/<area>/*.patch) applied to a copy of a part of the
repository in a test's run folder, never to the repository itself.

A planted patch's first line starts with "DELIBERATE TEST BUG"; the lines before its first
"--- a/" say what it plants and why.  copy_tree() lays out the copy as the repository is (so the
copied scripts find scripts/ and tech/ two folders up, through links to the repository's), and
apply() patches it (reverse=True takes the fault out again).
"""
import os
import shutil
import subprocess

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
# what a copied script reads from the repository without being copied itself
LINKED = ("scripts", "tech", "spec", "views")


def need(ok, what):
    if not ok:
        raise AssertionError(what)


def copy_tree(run, part):
    """Copy the repository folder PART (e.g. flow/signoff) to RUN/PART; link RUN/scripts,
    RUN/tech, RUN/spec and RUN/views to the repository's.  Returns RUN/PART."""
    dst = os.path.join(run, part)
    shutil.copytree(os.path.join(REPO, part), dst, ignore=shutil.ignore_patterns("__pycache__"))
    for name in LINKED:
        os.symlink(os.path.join(REPO, name), os.path.join(run, name))
    return dst


def apply(run, patch, reverse=False):
    """Apply the planted patch to the copy in RUN (patch -p1); AssertionError when it does not
    say it is a deliberate test bug or does not apply."""
    with open(patch) as f:
        need(f.readline().startswith("DELIBERATE TEST BUG"),
             f"{os.path.relpath(patch, REPO)} does not say first that it is a deliberate test bug")
    p = subprocess.run(["patch", "-p1", "-d", run, "--no-backup-if-mismatch", "-i", patch]
                       + (["-R"] if reverse else []), capture_output=True, text=True)
    need(p.returncode == 0, f"patch {'-R ' if reverse else ''}{os.path.basename(patch)}: {p.stdout}{p.stderr}")
