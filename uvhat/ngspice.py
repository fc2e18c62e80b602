# ----------------------------------------------------------------------------
# ngspice.py : libngspice session bound with ctypes
# ----------------------------------------------------------------------------

import ctypes
import ctypes.util
import hashlib
import json
import os
import re
from pathlib import Path

import numpy as np

PACKAGE = Path(__file__).resolve().parent


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Library binding
# ----------------------------------------------------------------------------

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                              ctypes.c_int, ctypes.c_void_p)
_BG_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name",     ctypes.c_char_p),
                ("v_type",     ctypes.c_int),
                ("v_flags",    ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length",   ctypes.c_int)]


class _Library:
    """One libngspice per process; ngspice keeps global state."""

    def __init__(self):
        name = os.environ.get("UVHAT_LIBNGSPICE") or ctypes.util.find_library("ngspice") \
            or "libngspice.so.0"
        try:
            self.lib = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"libngspice cannot be loaded ({name}): {error}") from None
        self.lines = []
        self.current = None
        self.loaded = []           # circuit titles, newest first as ngspice numbers them
        self.exited = False
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(self._stat),
                           _EXIT(self._exit), _BG_THREAD(self._thread))
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        status = self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1],
                                       self._callbacks[2], None, None,
                                       self._callbacks[3], None)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")
        # ngspice sets its own OpenMP thread count, which OMP_NUM_THREADS does not override
        self.command("set num_threads=1")
        self.command("version -f")
        version = [l for l in self.lines if "ngspice-" in l]
        self.version = version[0].split("**")[-1].strip() if version else "unknown"
        self.lines.clear()

    def _char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _thread(self, running, ident, user):
        return 0

    def command(self, line):
        if self.lib.ngSpice_Command(line.encode()) != 0:
            raise SpiceError(f"ngspice refused the command: {line}")

    def circuit(self, lines):
        title = lines[0].strip()
        if title in self.loaded:
            raise SpiceError(f"a circuit titled '{title}' is already loaded")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        if self.lib.ngSpice_Circ(array) != 0:
            raise SpiceError("ngspice refused the circuit")
        self.loaded.insert(0, title)

    def select(self, title):
        """Make a loaded circuit current; ngspice numbers circuits newest first."""
        if self.current == title:
            return
        self.command(f"setcirc {self.loaded.index(title) + 1}")
        self.current = title

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"ngspice has no vector {name}")
        info = pointer.contents
        if not info.v_realdata or info.v_length <= 0:
            raise SpiceError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


_LIBRARY = None


def library():
    global _LIBRARY
    if _LIBRARY is None:
        _LIBRARY = _Library()
    return _LIBRARY


# ----------------------------------------------------------------------------
# Cache key
# ----------------------------------------------------------------------------

# The key holds the code that turns saved vectors into cached numbers and the
# deck templates, not the search, the t0 rule or the pass rules, so that a
# change to those judges the cached probes again instead of discarding them
REDUCTION = ("measure/reduce.py", "measure/waveform.py")


def source_hash():
    digest = hashlib.sha256()
    paths = [PACKAGE / name for name in REDUCTION] + sorted((PACKAGE / "decks").glob("*.sp"))
    for path in paths:
        digest.update(str(path.relative_to(PACKAGE)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder, models_path, version):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        stat = os.stat(models_path)
        self.salt = "\n".join([version, str(models_path), str(stat.st_mtime_ns), source_hash()])

    def key(self, deck_lines):
        digest = hashlib.sha256(self.salt.encode())
        digest.update("\n".join(deck_lines).encode())
        return digest.hexdigest()

    def get(self, key):
        path = self.folder / key[:2] / f"{key}.json"
        if not path.exists():
            return None
        return json.loads(path.read_text())

    def put(self, key, entry):
        path = self.folder / key[:2] / f"{key}.json"
        path.parent.mkdir(exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(entry))
        temporary.replace(path)


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

_TEMP_ECHO = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


class Session:
    """One circuit loaded once; every analysis sets its own temperature."""

    def __init__(self, circuit_lines, models_path, cache_folder=None, echo_check=True):
        self.spice = library()
        self.circuit = list(circuit_lines)
        self.echo_check = echo_check
        self.transients = 0
        self.cached = 0
        self.counted = None        # called after each simulated transient
        self.cache = Cache(cache_folder, models_path, self.spice.version) if cache_folder else None
        self.title = self.circuit[0].strip()
        self.spice.lines.clear()
        self.spice.circuit(self.circuit)
        self.spice.current = self.title
        errors = [l for l in self.spice.lines if l.startswith("stderr") and "rror" in l]
        if errors:
            raise SpiceError("circuit did not load: " + " | ".join(errors[:5]))

    def run(self, controls, nodes, temp, measure, label):
        """Send controls, reduce the saved vectors with measure, cache the values.

        label names the measurement and every parameter it uses that the deck
        does not hold; it is echoed, so two measurements of one transient differ."""
        label = re.sub(r"[^A-Za-z0-9_.=:,+\- ]", " ", label)
        sent = [f"echo measure {label}", f"option temp={temp:.4f}",
                "save " + " ".join(nodes), *controls]
        key = self.cache.key(self.circuit + sent) if self.cache else None
        if key:
            entry = self.cache.get(key)
            if entry is not None:
                self.cached += 1
                return entry["values"], entry["temp"]

        self.spice.select(self.title)
        self.spice.lines.clear()
        for line in sent:
            self.spice.command(line)
        self.transients += 1
        output = list(self.spice.lines)
        try:
            if self.counted is not None:
                self.counted()
            failed = [l for l in output if l.startswith("stderr") and
                      ("rror" in l or "aborted" in l or "too small" in l)]
            if failed:
                raise SpiceError("simulation failed: " + " | ".join(failed[:5]))
            echoed = self._echo(output, temp)
            vectors = {name: self.spice.vector(name) for name in ["time", *nodes]}
        finally:
            self.spice.command("destroy all")
        values = measure(vectors)
        if key:
            self.cache.put(key, {"values": values, "temp": echoed})
        return values, echoed

    def _echo(self, output, temp):
        found = [float(m.group(1)) for l in output for m in [_TEMP_ECHO.search(l)] if m]
        if not self.echo_check:
            return found[-1] if found else float("nan")
        if not found:
            raise SpiceError("ngspice printed no 'Doing analysis at TEMP' line")
        if abs(found[-1] - temp) > 0.01 + 1e-9:
            raise SpiceError(f"analysis ran at {found[-1]} C, requested {temp} C")
        return found[-1]
