"""The one place scripts learn which process kit they run on.

Every entry point calls kit.require() first: an unknown kit (PDK=nokit) or a missing
$PDK_ROOT/<kit> stops with a message that names the kit, before anything is written.
"""
import os
import sys

SUPPORTED = ("sky130A",)
REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


class KitError(RuntimeError):
    pass


def name():
    return os.environ.get("PDK", "sky130A")


def require():
    """Return (pdk_name, pdk_dir) or raise KitError naming the kit."""
    pdk = name()
    if pdk not in SUPPORTED:
        raise KitError(f"unknown kit '{pdk}': Upduo supports {', '.join(SUPPORTED)} (set PDK)")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError(f"kit '{pdk}': PDK_ROOT is not set")
    path = os.path.join(root, pdk)
    if not os.path.isdir(os.path.join(path, "libs.tech")):
        raise KitError(f"kit '{pdk}' not found under PDK_ROOT={root}")
    return pdk, path


def guard(prog):
    """The first call of every entry point: return (pdk_name, pdk_dir), or stop with exit 2 and
    one line naming the kit (and PDK_ROOT when the kit is missing there) before anything is read
    or written."""
    try:
        return require()
    except KitError as e:
        sys.stderr.write(f"{prog}: error: {e}\n")
        sys.exit(2)


def main_guard(fn):
    """guard() for this program, then fn() with input errors turned into one clear line and
    exit code 2."""
    guard(os.path.basename(sys.argv[0]))
    try:
        return fn()
    except (KitError, ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"error: {e}\n")
        sys.exit(2)


def rules_path():
    return os.path.join(REPO, "tech", f"{name()}.rules")
