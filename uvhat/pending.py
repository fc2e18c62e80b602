# ----------------------------------------------------------------------------
# pending.py : keys of the pending list
# ----------------------------------------------------------------------------

from pathlib import Path


def covered(pending, cell, corner, arc, table):
    """True when the pending list names the arc, or the table of it."""
    key = f"plan:accuracy:{cell}/{corner}/{arc}"
    return key in pending or f"{key}:{table}" in pending


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys
