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
