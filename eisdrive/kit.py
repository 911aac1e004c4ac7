# ----------------------------------------------------------------------
# kit.py  Process kit names and paths
# ----------------------------------------------------------------------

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
