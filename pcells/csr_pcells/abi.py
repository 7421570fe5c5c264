"""ctypes binding of the libcsr C ABI (engine/include/csr/csr.h).

Handles are wrapped in small classes that free them; every non-zero return code becomes a
CsrError carrying the engine's csr_last_error() text. No geometry is computed here.
"""
import ctypes
import os
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
DEFAULT_TECH = REPO / "tech" / "sg13g2"

ERROR_NAMES = {1: "argument", 2: "file", 3: "format", 4: "unknown", 9: "internal"}


class CsrError(Exception):
    def __init__(self, code: int, message: str):
        super().__init__(message)
        self.code = code
        self.kind = ERROR_NAMES.get(code, "error")


_lib = None


def _library_path() -> Path:
    env = os.environ.get("CSR_LIB")
    if env:
        return Path(env)
    return REPO / "build" / "engine" / "engine" / "libcsr.so"


def load_library() -> ctypes.CDLL:
    """Loads libcsr once and declares the signatures."""
    global _lib
    if _lib is not None:
        return _lib
    path = _library_path()
    if not path.exists():
        raise CsrError(2, f"libcsr not found at {path}: build the engine first (make engine) or set CSR_LIB")
    lib = ctypes.CDLL(str(path))
    P, I, L, S = ctypes.c_void_p, ctypes.c_int, ctypes.c_long, ctypes.c_char_p
    pI, pL, pS, pP = ctypes.POINTER(I), ctypes.POINTER(L), ctypes.POINTER(S), ctypes.POINTER(P)
    sigs = {
        "csr_version": (S, []),
        "csr_last_error": (S, []),
        "csr_tech_load": (I, [S, pP]),
        "csr_tech_free": (None, [P]),
        "csr_tech_rule_count": (I, [P, pI]),
        "csr_tech_rule_name": (I, [P, I, pS]),
        "csr_tech_rule_value": (I, [P, S, pL]),
        "csr_tech_set_rule": (I, [P, S, L]),
        "csr_library_new": (I, [S, pP]),
        "csr_library_free": (None, [P]),
        "csr_library_add_probes": (I, [P, P, S, S]),
        "csr_library_add_row_template": (I, [P, P, I, S]),
        "csr_library_add_primitive": (I, [P, P, S, S, S]),
        "csr_library_write_gds": (I, [P, S]),
        "csr_library_cell_count": (I, [P, pI]),
        "csr_library_find_cell": (I, [P, S, pI]),
        "csr_cell_name": (I, [P, I, pS]),
        "csr_cell_shape_count": (I, [P, I, pI]),
        "csr_cell_shape": (I, [P, I, I, pI, pI, pL, pL, pL, pL]),
        "csr_cell_text_count": (I, [P, I, pI]),
        "csr_cell_text": (I, [P, I, I, pI, pI, pS, pL, pL]),
    }
    for name, (res, args) in sigs.items():
        fn = getattr(lib, name)
        fn.restype, fn.argtypes = res, args
    _lib = lib
    return lib


def _call(fn, *args):
    code = fn(*args)
    if code != 0:
        raise CsrError(code, load_library().csr_last_error().decode())


def _b(s) -> bytes:
    return str(s).encode()


class Tech:
    """Layer map and rule table of a kit (tech/<kit>/)."""

    def __init__(self, directory=DEFAULT_TECH):
        lib = load_library()
        self._h = ctypes.c_void_p()
        _call(lib.csr_tech_load, _b(directory), ctypes.byref(self._h))

    def __del__(self):
        if getattr(self, "_h", None) and _lib is not None:
            _lib.csr_tech_free(self._h)
            self._h = None

    def rule_names(self) -> list:
        n = ctypes.c_int()
        _call(_lib.csr_tech_rule_count, self._h, ctypes.byref(n))
        out = []
        for i in range(n.value):
            s = ctypes.c_char_p()
            _call(_lib.csr_tech_rule_name, self._h, i, ctypes.byref(s))
            out.append(s.value.decode())
        return out

    def __getitem__(self, name: str) -> int:
        v = ctypes.c_long()
        _call(_lib.csr_tech_rule_value, self._h, _b(name), ctypes.byref(v))
        return v.value

    def set(self, name: str, value: int) -> None:
        _call(_lib.csr_tech_set_rule, self._h, _b(name), int(value))


class Library:
    """A set of generated cells held by the engine."""

    def __init__(self, name: str = "CSR"):
        lib = load_library()
        self._h = ctypes.c_void_p()
        _call(lib.csr_library_new, _b(name), ctypes.byref(self._h))

    def __del__(self):
        if getattr(self, "_h", None) and _lib is not None:
            _lib.csr_library_free(self._h)
            self._h = None

    def add_probes(self, tech: Tech, rules=(), top: str = "PROBES") -> None:
        _call(_lib.csr_library_add_probes, self._h, tech._h, _b(",".join(rules)), _b(top))

    def add_row_template(self, tech: Tech, sites: int, name: str) -> None:
        _call(_lib.csr_library_add_row_template, self._h, tech._h, int(sites), _b(name))

    def add_primitive(self, tech: Tech, kind: str, params: str, name: str) -> None:
        _call(_lib.csr_library_add_primitive, self._h, tech._h, _b(kind), _b(params), _b(name))

    def write_gds(self, path) -> None:
        _call(_lib.csr_library_write_gds, self._h, _b(path))

    def cell_names(self) -> list:
        n = ctypes.c_int()
        _call(_lib.csr_library_cell_count, self._h, ctypes.byref(n))
        out = []
        for i in range(n.value):
            s = ctypes.c_char_p()
            _call(_lib.csr_cell_name, self._h, i, ctypes.byref(s))
            out.append(s.value.decode())
        return out

    def cell_index(self, name: str) -> int:
        i = ctypes.c_int()
        _call(_lib.csr_library_find_cell, self._h, _b(name), ctypes.byref(i))
        return i.value

    def shapes(self, cell: str) -> list:
        """[(layer, datatype, x0, y0, x1, y1), ...] in nm, in drawing order."""
        ci = self.cell_index(cell)
        n = ctypes.c_int()
        _call(_lib.csr_cell_shape_count, self._h, ci, ctypes.byref(n))
        out = []
        ly, dt = ctypes.c_int(), ctypes.c_int()
        x0, y0, x1, y1 = (ctypes.c_long() for _ in range(4))
        for i in range(n.value):
            _call(_lib.csr_cell_shape, self._h, ci, i, ctypes.byref(ly), ctypes.byref(dt), ctypes.byref(x0),
                  ctypes.byref(y0), ctypes.byref(x1), ctypes.byref(y1))
            out.append((ly.value, dt.value, x0.value, y0.value, x1.value, y1.value))
        return out

    def texts(self, cell: str) -> list:
        """[(layer, datatype, text, x, y), ...]."""
        ci = self.cell_index(cell)
        n = ctypes.c_int()
        _call(_lib.csr_cell_text_count, self._h, ci, ctypes.byref(n))
        out = []
        ly, dt, s = ctypes.c_int(), ctypes.c_int(), ctypes.c_char_p()
        x, y = ctypes.c_long(), ctypes.c_long()
        for i in range(n.value):
            _call(_lib.csr_cell_text, self._h, ci, i, ctypes.byref(ly), ctypes.byref(dt), ctypes.byref(s),
                  ctypes.byref(x), ctypes.byref(y))
            out.append((ly.value, dt.value, s.value.decode(), x.value, y.value))
        return out
