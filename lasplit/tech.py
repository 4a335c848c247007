"""The process kit, its files, the tools on PATH, the hd template and GDS layers.

Everything the project needs to find in PDK_ROOT is named here and nowhere else.
"""
from __future__ import annotations

import os
import shutil
import stat
import tempfile
from pathlib import Path

from lasplit.errors import LasplitError
from lasplit.spec import spec

REPO = Path(__file__).resolve().parent.parent
KIT_DEFAULT = spec()["kit"]["name"]
REF_LIB = spec()["kit"]["reference_library"]          # sky130_fd_sc_hd
TAP_CELL = spec()["kit"]["tap_cell"]
KIT_INV = spec()["kit"]["conventional_reference"]

# hd template (um)
T = spec()["template"]
ROW_H = T["row_height_um"]
SITE_W = T["site_um"]
RAIL_W = T["rail_width_um"]
SITE_NAME = T["site_name"]

DEV = spec()["devices"]
NFET = DEV["nfet"]
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"   # what W 0.36 under areaid.standardc is
PFET = DEV["pfet"]
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"          # the hd cells' pfet (inv_1, nand2_1)

# Every sky130_fd_pr device a lasplit deck instances: the cells' as drawn and as Magic
# extracts them, their kit counterparts' as the kit SPICE and Magic name them. The model
# library the decks load holds these and what they use (lasplit.sim.models); a deck
# naming any other device fails in ngspice.
MODEL_DEVICES = (NFET_SPECIAL, NFET, PFET, PFET_HVT)

# sky130 GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "nwell_pin": (64, 16), "nwell_label": (64, 5),
    "pwell_pin": (122, 16), "pwell_label": (64, 59),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20), "met2_pin": (69, 16), "met2_label": (69, 5),
    "areaid_sc": (81, 4), "boundary": (235, 4), "outline": (236, 0),
}


def kit(name: str | None = None) -> str:
    """The kit in use: lasplit knows sky130A only; anything else is refused by name."""
    name = name or os.environ.get("PDK") or KIT_DEFAULT
    if name != KIT_DEFAULT:
        raise LasplitError(f"unknown kit '{name}': lasplit supports {KIT_DEFAULT} only (--kit {KIT_DEFAULT}, or unset PDK)")
    return name


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT_DEFAULT).is_dir():
        raise LasplitError(f"kit {KIT_DEFAULT} not found under PDK_ROOT={root}: set PDK_ROOT")
    return root


def kit_dir(name: str | None = None) -> Path:
    return pdk_root() / kit(name)


def kit_file(rel: str, name: str | None = None) -> Path:
    """A file under PDK_ROOT/sky130A, refused by name when it is missing."""
    path = kit_dir(name) / rel
    if not path.exists():
        raise LasplitError(f"kit file missing: {path}")
    return path


def models() -> Path:
    """The kit's combined model library (every section); decks load the copy that
    lasplit.sim.models.library cuts from it."""
    return kit_file(spec()["kit"]["models"])


def cache_dir() -> Path:
    """The one folder for files lasplit derives from the kit at run time (never in the
    repository): $LASPLIT_CACHE, else lasplit-UID in the system temp folder ($TMPDIR,
    else /tmp); HOME is never read. Made on first use, private to the user; refused
    (LasplitError) when it is a symbolic link, belongs to another user, or its path
    holds whitespace (an ngspice .lib line cannot name it)."""
    env = os.environ.get("LASPLIT_CACHE")
    path = Path(env) if env else Path(tempfile.gettempdir()) / f"lasplit-{os.getuid()}"
    path = path.absolute()
    if any(ch.isspace() for ch in str(path)):
        raise LasplitError(f"cache folder '{path}' has whitespace in its path, which an "
                           "ngspice .lib line cannot name: set LASPLIT_CACHE or TMPDIR")
    try:
        path.mkdir(mode=0o700, parents=True, exist_ok=True)
    except OSError as e:
        raise LasplitError(f"cache folder {path} cannot be made: {e.strerror} "
                           "(set LASPLIT_CACHE or TMPDIR)") from None
    st = os.lstat(path)
    if stat.S_ISLNK(st.st_mode) or not stat.S_ISDIR(st.st_mode):
        raise LasplitError(f"cache folder {path} is not a folder of its own (a link or a "
                           "file): set LASPLIT_CACHE or TMPDIR")
    if st.st_uid != os.getuid():
        raise LasplitError(f"cache folder {path} belongs to another user (uid {st.st_uid}): "
                           "set LASPLIT_CACHE or TMPDIR")
    return path


def ref_file(view: str, suffix: str) -> Path:
    """A view of the kit library, e.g. ref_file('gds', 'gds')."""
    return kit_file(f"libs.ref/{REF_LIB}/{view}/{REF_LIB}.{suffix}")


def magicrc() -> Path:
    return kit_file("libs.tech/magic/sky130A.magicrc")


def netgen_setup() -> Path:
    return kit_file("libs.tech/netgen/sky130A_setup.tcl")


def klayout_drc_deck() -> Path:
    return kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def tool(name: str) -> str:
    """Absolute path of a tool on PATH, or a one-line error naming it."""
    path = shutil.which(name)
    if not path:
        raise LasplitError(f"missing tool: '{name}' is not on PATH")
    return path
