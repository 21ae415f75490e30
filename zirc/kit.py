import os
import re
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zirc.limits.toml"

CELLS = (
    "sg13g2_inv_2",
    "sg13g2_buf_8",
    "sg13g2_nand3_1",
    "sg13g2_nor2_2",
    "sg13g2_a21oi_1",
    "sg13g2_mux2_1",
)


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit '{name}': known kits are {KIT}")
    return name


def kit_dir(name=KIT):
    check_kit(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT={root}")
    return path


def mos_library():
    return kit_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def osdi_files():
    # every compiled model that the kit's model files name, as signoff loads them
    folder = kit_dir() / "libs.tech" / "ngspice" / "osdi"
    return [folder / name for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]


def stdcell_dir():
    return kit_dir() / "libs.ref" / "sg13g2_stdcell"


def cell_spice():
    return stdcell_dir() / "spice" / "sg13g2_stdcell.spice"


def stdcell_lef():
    return stdcell_dir() / "lef" / "sg13g2_stdcell.lef"


def tech_lef():
    return stdcell_dir() / "lef" / "sg13g2_tech.lef"


def shipped_liberty(corner_name="typ_1p20V_25C"):
    return stdcell_dir() / "lib" / f"sg13g2_stdcell_{corner_name}.lib"


# CORNERS
@cache
def _limits(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    check_kit(data.get("kit", ""))
    return data


def corners(path=LIMITS):
    rows = _limits(path).get("corner", [])
    if not rows:
        raise KitError(f"{path} has no [[corner]] table")
    return [Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])) for row in rows]


def corner(name, path=LIMITS):
    table = {c.name: c for c in corners(path)}
    if name not in table:
        raise KitError(f"unknown corner '{name}': known corners are {', '.join(table)}")
    return table[name]


def limits(path=LIMITS):
    return dict(_limits(path)["limits"])


def check_cell(name):
    if name not in CELLS:
        raise KitError(f"unknown cell '{name}': known cells are {', '.join(CELLS)}")
    return name


def cell_subckt(name):
    check_cell(name)
    text = cell_spice().read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"cell {name} not found in {cell_spice()}")
    return match.group(0)


# CELL SIZES
def cell_area(name, lef=None):
    check_cell(name)
    path = Path(lef) if lef else stdcell_lef()
    if not path.is_file():
        raise KitError(f"cell LEF {path} does not exist")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
    if not macro:
        raise KitError(f"cell {name} has no MACRO in {path}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"MACRO {name} in {path} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise KitError(f"MACRO {name} in {path} has a garbled SIZE: {size.group(0).strip()}") from None
    if width <= 0 or height <= 0:
        raise KitError(f"MACRO {name} in {path} has a SIZE that is not positive")
    return round(width * height, 6)
