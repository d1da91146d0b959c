import functools
import json
import os
import re
from pathlib import Path

from . import units

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    path = pdk_root() / KIT
    if not path.is_dir():
        raise KitError(f"the kit {KIT} is not installed under {pdk_root()}")
    return path


def kit_file(*parts):
    path = kit_dir().joinpath(*parts)
    if not path.exists():
        raise KitError(f"the kit file {path} is missing")
    return path


def stdcell_gds():
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def stdcell_lef():
    return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


def stdcell_cdl():
    return kit_file("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")


def layer_properties():
    return kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")


def layer_map():
    return kit_file("libs.tech", "klayout", "tech", "sg13g2.map")


def pcell_tech():
    return kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")


def spice_models():
    return kit_file("libs.tech", "ngspice", "models")


def spice_init():
    return kit_file("libs.tech", "ngspice", ".spiceinit")


# CELL SIZES

def neighbour_width(lef_text, name):
    """Width in um of a kit cell, from the SIZE of its MACRO in the kit's LEF."""
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      lef_text, re.M | re.S)
    if not match:
        raise KitError(f"the kit's LEF has no cell {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"the kit's LEF gives no SIZE for {name}")
    return float(size.group(1))


# LAYERS AND RULES

def read_layers(path=None):
    """Layer names of the kit's KLayout layer properties, as 'Activ.drawing' -> (1, 0)."""
    path = Path(path) if path else layer_properties()
    text = path.read_text()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<]+?)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if not layers:
        raise KitError(f"no layers could be read from {path}")
    return layers


def layer(layers, name, purpose="drawing"):
    key = f"{name}.{purpose}"
    if key not in layers:
        raise KitError(f"the kit's layer properties have no layer {key}")
    return layers[key]


def read_rules(path=None):
    """Rule values of the kit's PCell technology, keyed by the layout rules' names (Cnt_a, M1_b, ...)."""
    path = Path(path) if path else pcell_tech()
    params = json.loads(path.read_text()).get("techParams")
    if not params:
        raise KitError(f"{path} has no techParams")
    return params


def rule(rules, name):
    """A rule value in um; the PCell technology writes device limits as strings such as '0.15u'."""
    if name not in rules:
        raise KitError(f"the kit's PCell technology has no rule {name}")
    value = rules[name]
    if isinstance(value, str):
        text = value.strip()
        scale = 1.0
        if text.endswith("u"):
            text = text[:-1]
        elif text.endswith("n"):
            text, scale = text[:-1], 1e-3
        try:
            return float(text) * scale
        except ValueError:
            raise KitError(f"the kit's rule {name} = {value!r} is not a length") from None
    return float(value)


@functools.cache
def grid():
    """The kit's manufacturing grid in database units."""
    return units.database_units(rule(read_rules(), "grid"), "the kit's grid")
