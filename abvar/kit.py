"""The IHP SG13G2 kit as abvar uses it: paths, corners and cell areas."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


PDK = "ihp-sg13g2"

# Temperatures below this are outside the range the kit's cards were fitted on.
KIT_TEMP_MIN = -40.0


def corner_temp(tj):
    """The temperature, to 0.1 °C, at which a corner at junction temperature tj is simulated."""
    if isinstance(tj, bool) or not isinstance(tj, (int, float)) or not math.isfinite(tj):
        raise KitError(f"junction temperature {tj!r} °C is not a finite number")
    return round(tj, 1)


def extrapolated(tj):
    """Whether the corner at tj lies below the kit's fitted range, judged at its simulated temperature."""
    return corner_temp(tj) < KIT_TEMP_MIN


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    path = pdk_root() / PDK
    if not path.is_dir():
        raise KitError(f"kit {PDK} not found under {pdk_root()} (set PDK_ROOT)")
    return path


def spiceinit():
    path = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"kit .spiceinit missing: {path}")
    return path


def mos_lib():
    path = kit_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise KitError(f"kit model file missing: {path}")
    return path


def stdcell_lef():
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def kit_liberty(corner_name):
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner_name}.lib"


def spice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK
    return env


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"

    @property
    def extrapolated(self):
        return extrapolated(self.temp)


# kit corners, as locked in signoff/abvar.limits.toml
KIT_CORNERS = (
    Corner("typ_1p20V_25C", "tt", 1.20, 25.0),
    Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
    Corner("fast_1p32V_m40C", "ff", 1.32, -40.0),
)


def corner(name):
    for item in KIT_CORNERS:
        if item.name == name:
            return item
    known = ", ".join(c.name for c in KIT_CORNERS)
    raise KitError(f"unknown corner '{name}' (known: {known})")


_SIZE = re.compile(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", re.M)


def cell_area(cell, lef=None):
    """Area in um2 from the cell's SIZE in the kit's LEF."""
    lef = Path(lef) if lef else stdcell_lef()
    if not lef.is_file():
        raise KitError(f"LEF missing: {lef}")
    text = lef.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} not in {lef}")
    size = _SIZE.search(match.group(1))
    if not size:
        raise KitError(f"cell {cell} has no SIZE in {lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)
