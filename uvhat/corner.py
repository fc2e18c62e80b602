# ----------------------------------------------------------------------------
# corner.py : corner names, kits and shipped corners
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

PROCESSES       = ("tt", "ss", "ff", "sf", "fs")
MODEL_TEMP_MIN  = -40.0
MODEL_TEMP_MAX  = 125.0
FORMAT_SUFFIXES = ("_ccsnoise",)

NAME_FORM = "PROCESS_TEMPC_VOLT, for example ss_125C_1v60 or tt_n40C_1v80"
NAME_RULE = re.compile(r"(tt|ss|ff|sf|fs)_(n\d{2}|\d{3})C_(\d)v(\d{2})")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class CornerError(ValueError):

    def __init__(self, name, source=None):
        where = f" in {source}" if source is not None else ""
        super().__init__(
            f"malformed corner name {name!r}{where}: expected {NAME_FORM}, "
            f"process one of {' '.join(PROCESSES)}")
        self.name = name


class KitNotFound(LookupError):

    def __init__(self, message, found):
        super().__init__(message)
        self.found = list(found)


# ----------------------------------------------------------------------------
# Corner names
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    vdd:     float

    @property
    def extrapolated(self) -> bool:
        return not MODEL_TEMP_MIN <= self.temp <= MODEL_TEMP_MAX


def parse(name) -> Corner:
    match = NAME_RULE.fullmatch(name) if isinstance(name, str) else None
    if match is None:
        raise CornerError(name)

    process, temp_text, volts, hundredths = match.groups()
    if temp_text.startswith("n"):
        temp = -float(temp_text[1:])
    else:
        temp = float(temp_text)
    vdd = float(f"{volts}.{hundredths}")
    return Corner(name, process, temp, vdd)


# ----------------------------------------------------------------------------
# Kits
# ----------------------------------------------------------------------------

def root(pdk_root=None) -> Path:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitNotFound("PDK_ROOT is not set", [])

    path = Path(pdk_root)
    if not path.is_dir():
        raise KitNotFound(f"PDK_ROOT {path} is not a folder", [])
    return path


def kits(pdk_root=None) -> list[str]:
    base = root(pdk_root)
    return sorted(entry.name for entry in base.iterdir()
                  if entry.is_dir() and not entry.name.startswith("."))


def kit_folder(kit, pdk_root=None) -> Path:
    base  = root(pdk_root)
    found = kits(base)
    if kit not in found:
        raise KitNotFound(
            f"kit {kit!r} is not under PDK_ROOT {base}; "
            f"kits found: {', '.join(found) or 'none'}", found)
    return base / kit


# ----------------------------------------------------------------------------
# Shipped corners
# ----------------------------------------------------------------------------

def corner_order(corner):
    return (PROCESSES.index(corner.process), corner.temp, corner.vdd)


def shipped(kit="sky130A", library="sky130_fd_sc_hd", pdk_root=None) -> list[Corner]:
    folder = kit_folder(kit, pdk_root) / "libs.ref" / library / "lib"
    if not folder.is_dir():
        raise KitNotFound(f"kit {kit} has no Liberty folder {folder}",
                          kits(pdk_root))

    prefix  = f"{library}__"
    corners = {}
    for path in sorted(folder.glob(f"{prefix}*.lib")):
        stem = path.name[len(prefix):-len(".lib")]
        for suffix in FORMAT_SUFFIXES:
            stem = stem.removesuffix(suffix)
        try:
            corners[stem] = parse(stem)
        except CornerError:
            raise CornerError(stem, source=path) from None

    if not corners:
        raise KitNotFound(f"no {prefix}*.lib files in {folder}", kits(pdk_root))
    return sorted(corners.values(), key=corner_order)


def nearest_shipped(corner, shipped_list) -> Corner:
    candidates = [c for c in shipped_list if c.process == corner.process]
    if not candidates:
        names = ", ".join(c.name for c in shipped_list) or "none"
        raise LookupError(
            f"no shipped corner of process {corner.process} for {corner.name}; "
            f"shipped: {names}")

    # Round differences so that float noise cannot order them; ties go to
    # the lower temperature, then the lower supply, so the input order never
    # decides.
    def distance(candidate):
        return (round(abs(candidate.vdd - corner.vdd), 6),
                round(abs(candidate.temp - corner.temp), 6),
                candidate.temp,
                candidate.vdd)

    return min(candidates, key=distance)


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------

def listing(pdk_root=None) -> str:
    base  = root(pdk_root)
    found = kits(base)
    lines = [f"kits under PDK_ROOT ({base})"]
    lines += [f"  {kit}" for kit in found]

    corners = shipped("sky130A", "sky130_fd_sc_hd", base)
    rows = [("corner", "process", "temp (C)", "vdd (V)")]
    rows += [(c.name, c.process, f"{c.temp:g}", f"{c.vdd:.2f}") for c in corners]
    widths = [max(len(row[i]) for row in rows) for i in range(4)]

    lines += ["", "corners shipped in sky130A sky130_fd_sc_hd"]
    for name, process, temp, vdd in rows:
        lines.append(f"  {name:<{widths[0]}}  {process:<{widths[1]}}  "
                     f"{temp:>{widths[2]}}  {vdd:>{widths[3]}}")
    return "\n".join(lines) + "\n"
