"""KLayout PCell library `cellstickrouter`: one PCell per engine primitive kind, plus the library's
two cell families (domino_or, static_gate) that give the library cells from their parameters.

Every PCell hands its parameters to libcsr (through the ctypes binding of abi.py, a private engine
Library per call) and copies the shapes and texts of the generated cell into the PCell's cell.
No geometry is computed here.

Errors: the engine checks the parameters and names the parameter and its allowed range. The
PCell's produce_impl raises that message before drawing anything (all shapes are read back from
the engine first, then inserted), so KLayout leaves the cell empty and puts the message on the
layout's error layer (shown in the GUI; read back with `pcell_error(cell)`). Scripts that prefer an
exception use `create_cell(...)`, which raises CsrError with the same text.
"""
import re
import threading

import klayout.db as kdb

from .abi import CsrError, Library, Tech

LIBRARY_NAME = "cellstickrouter"

_tech = None
_tech_lock = threading.Lock()


def tech() -> Tech:
    """The rule table, loaded once per process (read-only here)."""
    global _tech
    with _tech_lock:
        if _tech is None:
            _tech = Tech()
        return _tech


def engine_params(values: dict) -> str:
    """'key=value ...' for the engine; a value that would not survive the word split is refused."""
    words = []
    for key, value in values.items():
        text = str(value).strip()
        if not text or any(c.isspace() for c in text) or "=" in text:
            raise CsrError(1, f"parameter '{key}': '{value}' is not a single value")
        words.append(f"{key}={text}")
    return " ".join(words)


def generate(kind: str, values: dict):
    """Runs the engine on one primitive and returns (shapes, texts) in nm, or raises CsrError.
    shapes: [(layer, datatype, x0, y0, x1, y1)], texts: [(layer, datatype, text, x, y)]."""
    lib = Library("pcell")
    name = "P"
    lib.add_primitive(tech(), kind, engine_params(values), name)
    return lib.shapes(name), lib.texts(name)


def draw(layout, cell, shapes, texts) -> None:
    """Copies engine output (nm) into `cell` (the layout's own database unit)."""
    layers = {}

    def layer(ly, dt):
        key = (ly, dt)
        if key not in layers:
            layers[key] = layout.layer(ly, dt)
        return layers[key]

    for ly, dt, x0, y0, x1, y1 in shapes:
        cell.shapes(layer(ly, dt)).insert(kdb.DBox(x0 / 1000.0, y0 / 1000.0, x1 / 1000.0, y1 / 1000.0))
    for ly, dt, text, x, y in texts:
        cell.shapes(layer(ly, dt)).insert(kdb.DText(text, kdb.DTrans(kdb.DVector(x / 1000.0, y / 1000.0))))


W_RANGE = "0.15u..20u"
L_RANGE = "0.13u..10u"
W_STACK = "0.15u..0.96u"  # series stacks are not folded: one row height


class _Primitive(kdb.PCellDeclarationHelper):
    """Common part: subclasses set KIND and declare their parameters in __init__."""

    KIND = ""

    def _values(self) -> dict:
        return {d.name: getattr(self, d.name) for d in self._param_decls}

    def coerce_parameters_impl(self):
        # Length strings: leading/trailing blanks are dropped; everything else is the engine's call.
        for d in self._param_decls:
            if d.type == self.TypeString:
                v = getattr(self, d.name)
                if isinstance(v, str) and v != v.strip():
                    setattr(self, d.name, v.strip())

    def display_text_impl(self):
        return f"{self.KIND}(" + ", ".join(f"{k}={v}" for k, v in self._values().items()) + ")"

    def can_create_from_shape_impl(self):
        return False

    def _allowed(self, name: str) -> str:
        """The range written in the declaration of parameter `name` ('' if none)."""
        for d in self._param_decls:
            if d.name == name:
                m = re.search(r"\(([^()]*\.\.[^()]*)\)", d.description)
                return m.group(1) if m else ""
        return ""

    def produce_impl(self):
        # Raises (CsrError naming parameter and range) before anything is inserted.
        try:
            shapes, texts = generate(self.KIND, self._values())
        except CsrError as e:
            msg = str(e)
            m = re.match(r"parameter '([^']+)'", msg)
            # The engine names the range of out-of-range values; for malformed ones ('abc', off
            # grid) the declared range is added so the message always says what is allowed.
            if m and ".." not in msg and self._allowed(m.group(1)):
                raise CsrError(e.code, f"{msg} (allowed: {self._allowed(m.group(1))})") from None
            raise
        draw(self.layout, self.cell, shapes, texts)


class NmosNetwork(_Primitive):
    """n parallel branches of `depth` series sg13_lv_nmos between D and S."""

    KIND = "nmos_network"

    def __init__(self):
        super().__init__()
        self.param("n", self.TypeInt, "Branches N (1..32)", default=4, min_value=1, max_value=32)
        self.param("depth", self.TypeInt, "Series devices per branch (1..4)", default=1, min_value=1, max_value=4)
        self.param("w", self.TypeString, f"Device width W ({W_RANGE}; depth>1: {W_STACK})", unit="m",
                   default="0.74u")


class Precharge(_Primitive):
    """PMOS VDD->DYN, gate CLK."""

    KIND = "precharge"

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, f"Width W ({W_RANGE})", unit="m", default="0.5u")


class Footer(_Primitive):
    """NMOS FOOT->VSS, gate CLK."""

    KIND = "footer"

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, f"Width W ({W_RANGE})", unit="m", default="1u")


class Keeper(_Primitive):
    """PMOS VDD->DYN, gate K."""

    KIND = "keeper"

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, f"Width W ({W_RANGE})", unit="m", default="0.42u")
        self.param("l", self.TypeString, f"Length L ({L_RANGE})", unit="m", default="0.13u")


class Inverter(_Primitive):
    KIND = "inverter"

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, f"NMOS width Wn ({W_RANGE})", unit="m", default="0.74u")
        self.param("wp", self.TypeString, f"PMOS width Wp ({W_RANGE})", unit="m", default="1.12u")


class Nand2(_Primitive):
    KIND = "nand2"

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, f"NMOS width Wn ({W_STACK}, series stack)", unit="m", default="0.74u")
        self.param("wp", self.TypeString, f"PMOS width Wp ({W_RANGE})", unit="m", default="1.12u")


# Parameters each domino form takes (the engine refuses the others).
DOMINO_FORM_PARAMS = {
    "fl": ("n", "form", "wpre", "wn", "winvn", "winvp", "wkeep", "lkeep"),
    "ft": ("n", "form", "wpre", "wn", "wfoot", "winvn", "winvp", "wkeep", "lkeep"),
    "ck": ("n", "form", "wpre", "wn", "winvn", "winvp", "wkeep", "lkeep", "wdly", "wk1"),
    "hs": ("n", "form", "wpre", "wn", "winvn", "winvp", "wkeep", "lkeep", "wdly", "wkp", "wkn"),
}


# The generator searches the attempts (fold, extra sites, router variant, pin-access repair) in a
# fixed order; a cell's `attempt` line names the first that succeeds so it is built at once.
ATTEMPT_TEXT = "Generator's first attempt FOLD:EXTRA:VARIANT:ACCESS[+any|+kitR|+domR][:NET] (empty: search)"
# The cell's Metal2 option (cells/FORMAT.md `metal2`): off wires it on GatPoly, Cont and Metal1 only.
METAL2_TEXT = "Metal2 option: route on Metal2 too (on) or on GatPoly/Cont/Metal1 only (off)"


def _with_attempt(values: dict) -> dict:
    """An empty attempt is left out: the engine then searches."""
    if not str(values.get("attempt", "")).strip():
        values = {k: v for k, v in values.items() if k != "attempt"}
    return values


class DominoOr(_Primitive):
    """Domino wide OR: CLK, A0..A(n-1) -> Z; footless, footed, conditional keeper or HS keeper.
    Defaults are the sizes of the library's csr_dor*_fl_1 (cells/SIZING.md)."""

    KIND = "domino_or"

    def __init__(self):
        super().__init__()
        self.param("n", self.TypeInt, "Inputs N (2..32)", default=8, min_value=2, max_value=32)
        self.param("form", self.TypeString, "Form (fl, ft, ck, hs)", default="fl",
                   choices=[("footless", "fl"), ("footed", "ft"), ("conditional keeper", "ck"), ("HS keeper", "hs")])
        self.param("wpre", self.TypeString, f"Precharge width ({W_RANGE})", unit="m", default="0.55u")
        self.param("wn", self.TypeString, f"Input NMOS width ({W_RANGE})", unit="m", default="0.55u")
        self.param("wfoot", self.TypeString, f"Footer width, ft ({W_RANGE})", unit="m", default="1.48u")
        self.param("winvn", self.TypeString, f"Output inverter NMOS ({W_RANGE})", unit="m", default="0.42u")
        self.param("winvp", self.TypeString, f"Output inverter PMOS ({W_RANGE})", unit="m", default="1.12u")
        self.param("wkeep", self.TypeString, f"Keeper width (ck: PK2) ({W_RANGE})", unit="m", default="0.30u")
        self.param("lkeep", self.TypeString, f"Keeper length (ck: PK2) ({L_RANGE})", unit="m", default="0.18u")
        self.param("wdly", self.TypeString, f"Clock-delay gate widths, ck/hs ({W_RANGE})", unit="m", default="0.30u")
        self.param("wk1", self.TypeString, f"PK1 width, ck ({W_RANGE})", unit="m", default="0.30u")
        self.param("wkp", self.TypeString, f"Keeper-gate PMOS, hs ({W_RANGE})", unit="m", default="0.42u")
        self.param("wkn", self.TypeString, f"Keeper-gate NMOS, hs ({W_RANGE})", unit="m", default="0.30u")
        self.param("metal2", self.TypeString, METAL2_TEXT, default="off", choices=[("on", "on"), ("off", "off")])
        self.param("attempt", self.TypeString, ATTEMPT_TEXT, default="")

    def _values(self) -> dict:
        values = super()._values()
        keep = DOMINO_FORM_PARAMS.get(values["form"])
        if keep is None:  # the engine names the parameter and the allowed forms
            return _with_attempt(values)
        return _with_attempt({k: v for k, v in values.items() if k in keep or k in ("attempt", "metal2")})


# Static functions and whether they have an input NOR stage (_in) and a middle NAND2 (_mid).
STATIC_FUNCTIONS = {"nor4": (), "nand4": (), "or4": ("in",), "nor8": ("in", "mid"), "a21oi": (),
                    "a22oi": (), "a221oi": (), "o21ai": (), "o22ai": ()}


class StaticGate(_Primitive):
    """Static CMOS gate of the library (kit pin names); wn/wp size the output stage (drive 2 =
    twice the drive-1 widths; the engine folds wide devices)."""

    KIND = "static_gate"

    def __init__(self):
        super().__init__()
        self.param("function", self.TypeString, "Function", default="a21oi",
                   choices=[(f, f) for f in STATIC_FUNCTIONS])
        self.param("wn", self.TypeString, f"Output stage NMOS ({W_RANGE})", unit="m", default="0.74u")
        self.param("wp", self.TypeString, f"Output stage PMOS ({W_RANGE})", unit="m", default="1.12u")
        self.param("wn_in", self.TypeString, f"Input NOR NMOS, or4/nor8 ({W_RANGE})", unit="m", default="0.55u")
        self.param("wp_in", self.TypeString, f"Input NOR PMOS, or4/nor8 ({W_RANGE})", unit="m", default="1.00u")
        self.param("wn_mid", self.TypeString, f"NAND2 NMOS, nor8 ({W_RANGE})", unit="m", default="0.55u")
        self.param("wp_mid", self.TypeString, f"NAND2 PMOS, nor8 ({W_RANGE})", unit="m", default="0.55u")
        self.param("metal2", self.TypeString, METAL2_TEXT, default="off", choices=[("on", "on"), ("off", "off")])
        self.param("attempt", self.TypeString, ATTEMPT_TEXT, default="")

    def _values(self) -> dict:
        values = super()._values()
        stages = STATIC_FUNCTIONS.get(values["function"])
        if stages is None:
            return _with_attempt(values)
        return _with_attempt({k: v for k, v in values.items()
                              if k in ("function", "wn", "wp", "attempt", "metal2") or k.rsplit("_", 1)[-1] in stages})


PCELLS = {c.KIND: c for c in (NmosNetwork, Precharge, Footer, Keeper, Inverter, Nand2, DominoOr, StaticGate)}


class CellStickRouterLibrary(kdb.Library):
    def __init__(self):
        super().__init__()
        self.description = "cellstickrouter primitives and cells (IHP SG13G2, libcsr)"
        self.layout().dbu = 0.001
        for kind, cls in PCELLS.items():
            self.layout().register_pcell(kind, cls())
        self.register(LIBRARY_NAME)


_registered = None


def register() -> kdb.Library:
    """Registers the library under LIBRARY_NAME (again, replacing an earlier registration)."""
    global _registered
    _registered = CellStickRouterLibrary()
    return _registered


def library() -> kdb.Library:
    lib = kdb.Library.library_by_name(LIBRARY_NAME)
    return lib if lib is not None else register()


_SUFFIX = " in PCellDeclaration.produce"


def pcell_error(cell) -> str:
    """The message of the PCell error KLayout stored in `cell` (or in its library variant) when
    produce_impl raised, without KLayout's exception-type prefix and traceback; '' if none."""
    for c in (cell, _library_cell(cell)):
        if c is None:
            continue
        for s in c.shapes(c.layout().error_layer()).each():
            if s.is_text() and s.text_string:
                first = s.text_string.splitlines()[0]
                if first.startswith("CsrError: "):
                    first = first[len("CsrError: "):]
                if first.endswith(_SUFFIX):
                    first = first[: -len(_SUFFIX)]
                return first
    return ""


def _library_cell(cell):
    lib = cell.library()
    if lib is None:
        return None
    return lib.layout().cell(cell.library_cell_index())


def create_cell(layout, kind: str, **params):
    """Places a variant of PCell `kind` in `layout` and returns the cell; raises CsrError with the
    engine's message (nothing is left in `layout`) when the parameters are refused."""
    if kind not in PCELLS:
        raise CsrError(4, f"unknown primitive '{kind}' (kinds: {', '.join(PCELLS)})")
    library()
    cell = layout.create_cell(kind, LIBRARY_NAME, params)
    if cell is None:
        raise CsrError(4, f"PCell '{kind}' not found in library {LIBRARY_NAME}")
    err = pcell_error(cell)
    if err:
        layout.delete_cell(cell.cell_index())
        raise CsrError(1, err)
    return cell
