"""The corners of a sign-off configuration, read from it and the files it includes."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ConfigError(RuntimeError):
    pass


def corner_names(config):
    """Corner names in the order that the included files, then the configuration itself, give them."""
    path = Path(config)
    if not path.is_absolute():
        path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from error
    included = data.get("include", [])
    names = []
    for name in [included] if isinstance(included, str) else included:
        names += corner_names(name)
    for corner in data.get("corner", []):
        if "name" not in corner:
            raise ConfigError(f"{path}: a corner has no name")
        names.append(corner["name"])
    if len(set(names)) != len(names):
        raise ConfigError(f"{path}: a corner name is given twice")
    return names
