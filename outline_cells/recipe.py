"""Primitive recipes in TOML"""

import tomllib
from pathlib import Path

from .layout import LayoutError
from .mim import MimArray
from .mirror import InterdigitatedMirror
from .pair import CommonCentroidPair

PRIMITIVES = {
    "pair": (CommonCentroidPair, {"name", "kit", "device", "w", "l", "pattern"}, {"kit", "pattern"}),
    "mirror": (InterdigitatedMirror, {"name", "kit", "device", "w", "l", "ratio", "fingers", "pattern"},
               {"kit", "fingers", "pattern"}),
    "mim": (MimArray, {"name", "kit", "ratio", "w", "l", "rows", "pattern"}, {"kit", "rows", "pattern"}),
}


def load(path):
    """Read a recipe and return its primitive, refusing unknown or missing keys"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise LayoutError(f"recipe {path} not found") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutError(f"recipe {path} cannot be read: {error}") from error
    kind = data.pop("primitive", None)
    if kind not in PRIMITIVES:
        raise LayoutError(f"recipe {path}: primitive {kind!r} is not one of {', '.join(PRIMITIVES)}")
    cls, keys, optional = PRIMITIVES[kind]
    unknown = set(data) - keys
    missing = keys - optional - set(data)
    if unknown:
        raise LayoutError(f"recipe {path}: unknown key {', '.join(sorted(unknown))}")
    if missing:
        raise LayoutError(f"recipe {path}: missing key {', '.join(sorted(missing))}")
    return cls(**data)
