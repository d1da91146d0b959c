import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .errors import StepError

LIBRARY = "cornerMOSlv.lib"
DEVICES = ("nmos", "pmos")
MISMATCH = ("delvto", "factuo", "dw", "dl")


@dataclass
class Section:
    name: str
    includes: list = field(default_factory=list)
    parameters: int = 0


@dataclass
class Statistics:
    folder: Path
    sections: dict
    mismatch: dict
    area_scaled: dict
    statistical: dict


def read_sections(path):
    if not path.is_file():
        raise StepError(f"the kit's model library {path} is missing")
    sections = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        opening = re.match(r"^\s*\.lib\s+(\S+)\s*$", line, re.I)
        if opening:
            if current is not None:
                raise StepError(f"{path} line {number} opens {opening.group(1)} inside {current.name}")
            current = Section(opening.group(1).lower())
            continue
        if re.match(r"^\s*\.endl\b", line, re.I):
            if current is None:
                raise StepError(f"{path} line {number} closes a section that was never opened")
            sections[current.name] = current
            current = None
            continue
        if current is None:
            continue
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if include:
            current.includes.append(include.group(1).strip("'\""))
        elif re.match(r"^\s*\.param\b", line, re.I):
            current.parameters += 1
    if current is not None:
        raise StepError(f"{path} leaves the section {current.name} open")
    if not sections:
        raise StepError(f"no .LIB section could be read from {path}")
    return sections


def read_mismatch(path):
    if not path.is_file():
        raise StepError(f"the kit's mismatch file {path} is missing")
    values = {}
    for device, name, value in re.findall(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+?)_mm\s*=\s*(\S+)",
                                          path.read_text(errors="replace"), re.M):
        try:
            values.setdefault(device, {})[name] = float(value)
        except ValueError:
            raise StepError(f"{path} gives sg13g2_lv_{device}_{name}_mm as '{value}', not a number") from None
    return values


def read_area_scaling(path):
    """Which mismatch parameters the device subcircuit divides by sqrt(m l w)."""
    if not path.is_file():
        raise StepError(f"the kit's mismatch model {path} is missing")
    text = path.read_text(errors="replace")
    scaled = {}
    for device in DEVICES:
        scaled[device] = {
            name: bool(re.search(rf"sg13g2_lv_{device}_{name}_mm\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w", text))
            for name in MISMATCH
        }
    return scaled


def read_statistical(path):
    if not path.is_file():
        raise StepError(f"the kit's statistical file {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not re.match(r"^\s*\.param\s+mc_sg13g2_lv_", line, re.I):
            continue
        match = re.match(r"^\s*\.param\s+mc_sg13g2_lv_(nmos|pmos)_(\w+)\s*=\s*'gauss\(\s*\w+\s*,\s*([^\s,)]+)", line)
        if not match:
            raise StepError(f"{path} line {number} gives no gauss() sigma that can be read: '{line.strip()}'")
        device, name, text = match.groups()
        try:
            sigma = float(text)
        except ValueError:
            sigma = math.nan
        if not math.isfinite(sigma):
            raise StepError(f"{path} line {number} gives the sigma of mc_sg13g2_lv_{device}_{name} "
                            f"as '{text}', not a number")
        found.setdefault(device, []).append((name, sigma))
    return found


def read(folder=None):
    folder = Path(folder) if folder else kit.spice_models()
    sections = read_sections(folder / LIBRARY)

    def included(section, marker):
        for name in sections[section].includes:
            if marker in name:
                return folder / name
        return None

    mismatch_sections = [name for name in sections if name.endswith("_mismatch")]
    mismatch, area_scaled = {}, {}
    if mismatch_sections:
        parameters = included(mismatch_sections[0], "moslv_mismatch")
        model = included(mismatch_sections[0], "mod_mismatch")
        if parameters is not None:
            mismatch = read_mismatch(parameters)
        if model is not None:
            area_scaled = read_area_scaling(model)
    statistical = {}
    stat_sections = [name for name in sections if name.endswith("_stat")]
    if stat_sections:
        parameters = included(stat_sections[0], "_stat")
        if parameters is not None:
            statistical = read_statistical(parameters)
    return Statistics(folder, sections, mismatch, area_scaled, statistical)


def require(statistics, processes):
    """The mismatch sections and parameters that the fit draws on, or a StepError naming what lacks."""
    where = statistics.folder / LIBRARY
    for process in processes:
        for section in (f"mos_{process}", f"mos_{process}_mismatch"):
            if section not in statistics.sections:
                raise StepError(f"{where} has no section {section}, which the fit needs")

    # The parameters come from the first mismatch section, so every other one must include the same files
    first = [name for name in statistics.sections if name.endswith("_mismatch")][0]
    wanted = [name for name in statistics.sections[first].includes if "mismatch" in name]
    for process in processes:
        section = f"mos_{process}_mismatch"
        lacking = [name for name in wanted if name not in statistics.sections[section].includes]
        if not wanted or lacking:
            raise StepError(f"{where} section {section} does not include "
                            f"{', '.join(lacking) or 'a mismatch file'}, as {first} does")
    for device in DEVICES:
        values = statistics.mismatch.get(device, {})
        missing = [name for name in MISMATCH if name not in values]
        if missing:
            raise StepError(f"the mismatch section of {where} gives no "
                            + ", ".join(f"sg13g2_lv_{device}_{name}_mm" for name in missing))
