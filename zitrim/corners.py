import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .errors import StepError
from .files import read_toml

LIMITS = Path("signoff/zitrim.limits.toml")
MODEL_LIBRARY = "cornerMOSlv.lib"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float

    @property
    def section(self):
        return f"mos_{self.process}"


def lines(corner):
    temperature = f"{corner.temperature:g}"
    return [
        f".lib {MODEL_LIBRARY} {corner.section}",
        f".temp {temperature}",
        f".options temp={temperature}",
    ]


def model_sections(path=None):
    """Section names of the kit's MOS corner library, as .LIB lines open them."""
    path = Path(path) if path else kit.spice_models() / MODEL_LIBRARY
    if not path.is_file():
        raise StepError(f"the kit's model library {path} is missing")
    sections = re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(errors="replace"), re.I | re.M)
    if not sections:
        raise StepError(f"no .LIB section could be read from {path}")
    return {section.lower() for section in sections}


def read(path=LIMITS, sections=None):
    """Corners of a limits file by name, each checked against the kit and its model sections."""
    path = Path(path)
    data = read_toml(path, "the limits file")

    named = data.get("kit")
    if named != kit.KIT:
        raise StepError(f"{path} names the kit {named!r}, but zitrim models only {kit.KIT}")
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise StepError(f"{path} lists no [[corner]]")

    known = model_sections() if sections is None else set(sections)
    corners = {}
    for index, table in enumerate(tables):
        where = f"{path} corner {index + 1}"
        if not isinstance(table, dict):
            raise StepError(f"{where} is not a table")
        name, process = table.get("name"), table.get("process")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise StepError(f"{where} has no usable name")
        if name in corners:
            raise StepError(f"{path} lists the corner {name} twice")
        if not isinstance(process, str) or f"mos_{process}".lower() not in known:
            raise StepError(f"{path} corner {name} has the process {process!r}, "
                            f"which is no section of the kit's {MODEL_LIBRARY}")
        values = {}
        for key in ("vdd", "temp"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StepError(f"{path} corner {name} has no numeric {key}")
            values[key] = float(value)
        if values["vdd"] <= 0:
            raise StepError(f"{path} corner {name} has a supply of {values['vdd']:g} V")
        corners[name] = Corner(name, process, values["vdd"], values["temp"])
    return corners


@functools.cache
def library():
    """The corners of the library's locked limits."""
    return read(LIMITS)
