# ----------------------------------------------------------------------------
# method.py : libraries built by the current method
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from uvhat.method import MARK, MERGED, PER_CELL, MethodError, method_hash

ROOT      = Path(__file__).resolve().parent.parent.parent
PER_CELLS = ("lib/*/*.lib", "validate/*/*.lib")
MERGES    = ("lib/*/merged/*.lib", "validate/*/merged/*.lib")
CELL_OPEN = re.compile(r'^    cell \("([^"]+)"\) \{$', re.M)
SHORT     = 12

REBUILD = ("rebuild: make lib writes every library again and merges them; with a warm "
           "build/cache, each probe whose deck, reduction code, ngspice version and model file "
           "are unchanged is taken from the cache and judged again without being simulated")


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Method lines
# ----------------------------------------------------------------------------

def _header(path, name):
    """Text and header lines before the library group of one library."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{name} cannot be read: {error}") from None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("library ("):
            return text, list(enumerate(lines[:number], 1))
    raise CheckError(f"{name} holds no library group")


def recorded(path, merged, name=None):
    """Method hash of each cell of one per-cell or merged library, by cell."""
    name = name or path
    text, header = _header(path, name)
    cells = CELL_OPEN.findall(text)
    if not cells:
        raise CheckError(f"{name} holds no cell group")
    marks = [(number, line) for number, line in header if line.startswith(MARK)]

    # merged: one '/* method CELL: HASH */' line a cell
    if merged:
        found = {}
        for number, line in marks:
            method = MERGED.fullmatch(line)
            if method is None:
                raise CheckError(f"{name} line {number}: '{line}' does not parse as "
                                 "'/* method CELL: SHA-256 */'")
            if method[1] in found:
                raise CheckError(f"{name} line {number}: a second method line for {method[1]}")
            if method[1] not in cells:
                raise CheckError(f"{name} line {number}: method line for {method[1]}, "
                                 "which the library does not hold")
            found[method[1]] = method[2]
        missing = [cell for cell in cells if cell not in found]
        if missing:
            raise CheckError(f"{name} has no method line for {', '.join(missing)}")
        return found

    # per-cell: one cell named as its file, one '/* method: HASH */' line
    if len(cells) != 1:
        raise CheckError(f"{name} holds {len(cells)} cells, not one")
    if Path(path).stem != cells[0]:
        raise CheckError(f"{name} holds cell {cells[0]}, not the cell of its file name")
    if not marks:
        raise CheckError(f"{name} has no '/* method: ... */' line for {cells[0]}")
    if len(marks) > 1:
        raise CheckError(f"{name} line {marks[1][0]}: a second method line")
    method = PER_CELL.fullmatch(marks[0][1])
    if method is None:
        raise CheckError(f"{name} line {marks[0][0]}: '{marks[0][1]}' does not parse as "
                         "'/* method: SHA-256 */'")
    return {cells[0]: method[1]}


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def libraries(root):
    """Per-cell and merged libraries under root, each with whether it is merged."""
    root = Path(root)
    return [(path, False) for pattern in PER_CELLS for path in sorted(root.glob(pattern))] + \
        [(path, True) for pattern in MERGES for path in sorted(root.glob(pattern))]


def check(root=ROOT):
    """Print stale libraries and findings; True when every library is current."""
    root = Path(root)
    found = libraries(root)
    stale, findings, unmarked, current, hashes = [], [], 0, set(), {}
    if not found:
        findings.append(f"no library under {root / 'lib'} or {root / 'validate'}")

    for path, merged in found:
        name = path.relative_to(root)
        try:
            methods = recorded(path, merged, name)
        except CheckError as error:
            findings.append(str(error))
            unmarked += 1
            continue
        old = []
        for cell, method in methods.items():
            if cell not in hashes:
                try:
                    hashes[cell] = method_hash(cell, root)
                except MethodError as error:
                    hashes[cell] = error
            if isinstance(hashes[cell], MethodError):
                findings.append(f"{name}: {cell}: {hashes[cell]}")
            elif method != hashes[cell]:
                old.append(f"{cell} (method {method[:SHORT]}, current {hashes[cell][:SHORT]})")
            else:
                current.add(cell)
        if old:
            stale.append(f"{name}: {'; '.join(old)}")

    if not stale and not findings:
        print(f"method check: PASS ({len(found)} libraries of {len(current)} cells, each built "
              "by the current sources)")
        return True
    for line in stale:
        print(f"STALE {line}", file=sys.stderr)
    for line in findings:
        print(f"FAIL  {line}", file=sys.stderr)
    if stale or unmarked:
        print(REBUILD, file=sys.stderr)
    print(f"method check: FAIL ({len(stale)} stale, {len(findings)} other findings, "
          f"{len(found)} libraries read)", file=sys.stderr)
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uvhat check-method",
                                     description="method line of every library against the "
                                                 "current sources")
    parser.add_argument("--root", default=str(ROOT),
                        help="project root holding uvhat/, cells/, lib/ and validate/")
    args = parser.parse_args(argv)
    return 0 if check(args.root) else 1


if __name__ == "__main__":
    sys.exit(main())
