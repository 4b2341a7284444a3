"""TOML inputs of the tool."""

import math
import tomllib
from pathlib import Path


def read(path, error, what):
    """The parsed file; a missing or garbled file raises error naming the file."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as failure:
        raise error(f"{path}: can't read the {what} ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: garbled TOML ({failure})") from None


def number(path, name, value, error):
    """A finite int or float; bool, text, nan and a missing value raise error naming the key."""
    if value is None:
        raise error(f"{path}: {name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{path}: {name} = {value!r} is not a number")
    return value
