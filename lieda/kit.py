# ----------------------------------------------------------------------------
# kit.py : SKY130 corners and deck headers for block runs
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .ngspice import SimulationError

KIT_LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")

REFP_V = 0.75
REFN_V = 0.25
REF_SOURCE_OHM = 10.0

# Mismatch figures of the kit's documentation: res_high_po body and head as
# relative sigma times sqrt(w l) and sqrt(w) in um, and pfet_01v8 A_VT.
RES_BODY_MISMATCH_UM = 2.06e-2
RES_HEAD_MISMATCH_UM = 6.3e-2
PFET_01V8_AVT_V_UM = 5.9e-3


class KitError(SimulationError):
    pass


# ==== Corners ===============================================================

@dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float
    rescap: str


CORNERS = {
    "tt":      Corner("tt", 1.80,  27, "typical"),
    "ss_cold": Corner("ss", 1.62, -40, "high"),
    "ss_hot":  Corner("ss", 1.62,  85, "high"),
    "ff_hot":  Corner("ff", 1.98,  85, "low"),
}

RESCAP_SWAPS = {
    "typical": [],
    "high": [("res_nom", "res_high"), ("cap_nom", "cap_high"),
             ("res_typical__cap_typical", "res_high__cap_high")],
    "low":  [("res_nom", "res_low"), ("cap_nom", "cap_low"),
             ("res_typical__cap_typical", "res_low__cap_low")],
}


# ==== Headers ===============================================================

def kit_section(corner, library=KIT_LIBRARY):
    """The body of the kit's corner section, with its resistor and capacitor corner and absolute paths."""
    library = Path(library)
    try:
        text = library.read_text()
    except OSError as err:
        raise KitError(f"cannot read the kit library {library}: {err}") from err
    section = corner.section
    match = re.search(rf"^\.lib\s+{section}\s*\n(.*?)^\.endl\s+{section}\b", text, re.M | re.S)
    if not match:
        raise KitError(f"section {section} not found in {library}")
    body = match.group(1)
    for old, new in RESCAP_SWAPS[corner.rescap]:
        if old not in body:
            raise KitError(f"section {section} has no '{old}' to swap")
        body = body.replace(old, new)

    def absolute(found):
        target = Path(found.group(2))
        if not target.is_absolute():
            target = library.parent / target
        if not target.exists():
            raise KitError(f"kit file {target} does not exist")
        return f'{found.group(1)}"{target}"'

    return re.sub(r'^(\.include\s+)"?([^"\s]+)"?', absolute, body, flags=re.M)


def deck_header(corner, title, library=KIT_LIBRARY):
    return [title, kit_section(corner, library),
            f".param vdd={corner.vdd} refp={REFP_V} refn={REFN_V}",
            f".temp {corner.temp}"]


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}', expected one of {sorted(CORNERS)}")
    return CORNERS[name]
