"""PVT corners of the library, mirroring the kit's Liberty corners."""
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
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}: one of {', '.join(CORNERS)}") from None
