import subprocess


def build_state(root, paths):
    """Short commit of HEAD, and whether any of the paths holds uncommitted changes."""
    build = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                           text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", *paths], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return build, bool(dirty)
