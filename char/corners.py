"""PVT corners of the library: typ, slow and fast mirror the kit's Liberty corners (the committed
Liberty); sf and fs are the kit's two skewed model corners (slow NMOS with fast PMOS and the
reverse) at the nominal 1.20 V and 25 C, characterized by `make char-corners` into build/ only.
The kit has no Liberty of the skewed corners: their header and table templates are the typ one's."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # our name: typ / slow / fast
    mos: str           # section of cornerMOSlv.lib
    vdd: float         # V
    temp: float        # degrees C
    kit_lib: str       # the kit Liberty of the same PVT (templates, units, reference values)

    @property
    def lib_suffix(self) -> str:
        t = f"m{-int(self.temp)}" if self.temp < 0 else f"{int(self.temp)}"
        return f"{self.name}_{self.vdd:.2f}".replace(".", "p") + f"V_{t}C"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    "sf": Corner("sf", "mos_sf", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "fs": Corner("fs", "mos_fs", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
}
# The corners of the committed Liberty (char/lib) and of `make views`.
LIBRARY_CORNERS = ("typ", "slow", "fast")


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}: one of {', '.join(CORNERS)}") from None
