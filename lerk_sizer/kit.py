# Process kit location

import os
import pathlib

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root(name=KIT):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: lerk-sizer designs on {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = pathlib.Path(pdk_root) / name
    if not folder.is_dir():
        raise KitError(f"PDK_ROOT={pdk_root} holds no {name} folder")
    return folder


def klayout_folder(name=KIT):
    folder = root(name) / "libs.tech" / "klayout"
    if not (folder / "python" / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"{folder} has no sg13g2_pycell_lib, so the kit's PCells can't be drawn")
    return folder
