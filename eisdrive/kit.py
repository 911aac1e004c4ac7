# ----------------------------------------------------------------------
# kit.py  Process kit names and paths
# ----------------------------------------------------------------------

import hashlib
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# 1.2 V core devices the project may place
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit=KIT):
    return pdk_root() / kit


def symbol_path(device, kit=KIT):
    return kit_path(kit) / "libs.tech" / "xschem" / "sg13g2_pr" / f"{device}.sym"


def magicrc(kit=KIT):
    return kit_path(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def xschemrc(kit=KIT):
    return kit_path(kit) / "libs.tech" / "xschem" / "xschemrc"


def spiceinit(kit=KIT):
    return kit_path(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def models(kit=KIT):
    return kit_path(kit) / "libs.tech" / "ngspice" / "models"


# Files whose content sets the 1.2 V MOS models; their hash names the kit version.
MOS_MODEL_FILES = (
    "models/cornerMOSlv.lib",
    "models/sg13g2_moslv_mod.lib",
    "models/sg13g2_moslv_parm.lib",
    "models/sg13g2_moslv_mismatch.lib",
    "models/sg13g2_moslv_mod_mismatch.lib",
    "osdi/psp103.osdi",
)


def mos_version(kit=KIT):
    """A short content hash of the MOS model files, or None where one is missing."""
    digest = hashlib.sha256()
    for name in MOS_MODEL_FILES:
        path = kit_path(kit) / "libs.tech" / "ngspice" / name
        if not path.is_file():
            return None
        digest.update(name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]
