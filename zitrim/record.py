import math

from .errors import StepError
from .files import read_json

SIZE_COMMAND = "zitrim size"


def read_sizing(path, cell):
    """The sizing record of one cell, refused where a field that the later steps read is wrong."""
    record = read_json(path, f"there is no sizing result {path}; run zitrim size first")

    def fail(field, text):
        raise StepError(f"{path}: the field {field} {text}")

    if not isinstance(record, dict):
        raise StepError(f"{path} holds no JSON object")
    if record.get("generator") != SIZE_COMMAND:
        fail("generator", f"is {record.get('generator')!r}, not '{SIZE_COMMAND}'")
    if record.get("cell") != cell.name:
        fail("cell", f"names {record.get('cell')!r}, not {cell.name}")
    check_devices(record.get("devices"), cell, fail)
    return record


def positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < math.inf


def check_devices(devices, cell, fail):
    """Refuses a device table that does not give every device of the cell its type, w, l and fingers."""
    if not isinstance(devices, dict):
        fail("devices", "is missing or not a table")
    names = [device.name for device in cell.devices]
    if sorted(devices) != sorted(names):
        fail("devices", f"lists {', '.join(sorted(devices))}, while {cell.name} has {', '.join(sorted(names))}")

    for device in cell.devices:
        entry = devices[device.name]
        field = f"devices.{device.name}"
        if not isinstance(entry, dict):
            fail(field, "is not a table")
        for key in ("type", "w", "l", "fingers"):
            if key not in entry:
                fail(f"{field}.{key}", "is missing")
        if entry["type"] != device.type:
            fail(f"{field}.type", f"is {entry['type']!r}, while {cell.name} makes {device.name} a {device.type}")
        for key in ("w", "l"):
            value = entry[key]
            if not positive_number(value):
                fail(f"{field}.{key}", f"is {value!r}, not a positive length in um")
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            fail(f"{field}.fingers", f"is {fingers!r}, not a positive whole number")
