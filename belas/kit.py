"""Kit paths, layer map and PCell set-up for IHP SG13G2."""

import os
import sys
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise KitError(f"kit: {root} not found (set PDK_ROOT)")
    return root


def klayout_tech():
    return pdk_root() / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layers():
    """Layer purpose names such as 'Metal1.pin' mapped to (layer, datatype)."""
    lyp = klayout_tech() / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"kit: layer properties {lyp} not found")
    table = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    return table


def layer(name):
    """(layer, datatype) of 'Metal1' (drawing) or 'Metal1.pin'."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KitError(f"kit: no layer {key} in the kit's layer map") from None


def load_pcells():
    """Register the SG13_dev PCell library with klayout.db."""
    python = klayout_tech() / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
