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


def sections(path, table, schema, value, error, word):
    """Values by section and key; a missing section and an unknown section or key raise error."""
    found = {}
    for section, keys in schema.items():
        values = table.get(section)
        if not isinstance(values, dict):
            raise error(f"{path}: [{section}] is missing")
        found[section] = {key: value(path, f"{section}.{key}", values.get(key), kind) for key, kind in keys.items()}
        for key in values.keys() - keys.keys():
            raise error(f"{path}: {section}.{key} is not a {word} key")
    for section in table.keys() - schema.keys():
        raise error(f"{path}: [{section}] is not a {word} section")
    return found
