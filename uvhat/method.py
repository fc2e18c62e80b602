# ----------------------------------------------------------------------------
# method.py : hash of the sources that decide a cell's values
# ----------------------------------------------------------------------------

import hashlib
import json
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# settings that change a value; plan, price and validation do not
SECTIONS = ("spice", "search", "place", "refine", "unseen", "capacitance")

# header comment lines; results of runs on several sources are written mixed,
# which the check takes for a line that does not parse
MIXED    = "mixed"
PER_CELL = re.compile(r"/\* method: ([0-9a-f]{64}) \*/")
MERGED   = re.compile(r"/\* method (\S+): ([0-9a-f]{64}) \*/")
MARK     = "/* method"


class MethodError(RuntimeError):
    pass


def per_cell_line(digest):
    return f"/* method: {digest} */"


def merged_line(cell, digest):
    return f"/* method {cell}: {digest} */"


# ----------------------------------------------------------------------------
# Hash
# ----------------------------------------------------------------------------

# package modules between a corner request and a stored value: the session,
# the testbench, the jobs and the side-state choice, placement, the corner
# parse and the kit header; the writer, the reports and the checks are not
VALUE_MODULES = ("cells.py", "char.py", "corner.py", "kit.py", "ngspice.py", "tables.py",
                 "testbench.py")


def sources(root=ROOT):
    """Measurement sources, decks and the value modules, in their fixed order."""
    package = Path(root) / "uvhat"
    measure = sorted(package.glob("measure/*.py"))
    decks   = sorted(package.glob("decks/*.sp"))
    if not measure:
        raise MethodError(f"{package / 'measure'} holds no *.py sources")
    if not decks:
        raise MethodError(f"{package / 'decks'} holds no *.sp decks")
    return measure + decks + [package / name for name in VALUE_MODULES]


def _add(digest, name, data):
    digest.update(f"{name}\0{len(data)}\0".encode())
    digest.update(data)


def _read(path, what):
    try:
        return Path(path).read_bytes()
    except FileNotFoundError:
        raise MethodError(f"{what} {path} is missing") from None
    except OSError as error:
        raise MethodError(f"{what} {path} cannot be read: {error}") from None


def method_hash(cell_name, root=ROOT):
    """SHA-256 of the sources, cell description and settings behind one cell's values."""
    root = Path(root)
    package = root / "uvhat"
    digest = hashlib.sha256()

    # sources, each under its name inside uvhat/
    for path in sources(root):
        _add(digest, path.relative_to(package).as_posix(), _read(path, "source"))

    # cell description
    name = f"cells/{cell_name}.toml"
    _add(digest, name, _read(root / name, "cell description"))

    # settings that change a value
    path = package / "settings.toml"
    try:
        settings = tomllib.loads(_read(path, "settings").decode())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MethodError(f"settings {path} do not parse: {error}") from None
    for section in SECTIONS:
        if section not in settings:
            raise MethodError(f"settings {path} hold no [{section}] table")
        _add(digest, f"settings.toml [{section}]",
             json.dumps(settings[section], sort_keys=True).encode())
    return digest.hexdigest()
