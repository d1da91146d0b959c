import json
import os
import tomllib
from pathlib import Path

from .errors import StepError


def read_toml(path, what, hint=""):
    """The tables of a TOML file, or a StepError naming the file as what it should have been."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{what} {path} is missing{hint}")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StepError(f"{what} {path} cannot be read, as it is not valid TOML ({error})") from None


def write_whole(path, text):
    """Writes through a temporary file, so that a failed write leaves no partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise StepError(f"cannot write {path}: {error.strerror}") from None


def record_text(command, document):
    """A JSON record whose first line names its generator, since JSON has no comments."""
    body = json.dumps(document, sort_keys=True, indent=1)
    return '{"generator": "' + command + '",\n' + body[2:] + "\n"


def read_json(path, missing):
    """The object of a JSON record, or a StepError saying missing when there is no file."""
    path = Path(path)
    if not path.is_file():
        raise StepError(missing)
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StepError(f"{path} is not a whole JSON record: {error}") from None
