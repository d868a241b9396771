"""Primitive recipes in TOML"""

import importlib
import tomllib
from pathlib import Path

from .layout import LayoutError

# Each primitive's module and class, its keys, and the keys it may leave out.
# The classes are imported only when a recipe is built, so that the GDS check
# can read a recipe without the generator's code.
PRIMITIVES = {
    "pair": ("pair", "CommonCentroidPair", {"name", "kit", "device", "w", "l", "pattern"}, {"kit", "pattern"}),
    "mirror": ("mirror", "InterdigitatedMirror", {"name", "kit", "device", "w", "l", "ratio", "fingers", "pattern"},
               {"kit", "fingers", "pattern"}),
    "mim": ("mim", "MimArray", {"name", "kit", "ratio", "w", "l", "rows", "pattern"}, {"kit", "rows", "pattern"}),
}


def read(path):
    """A recipe's primitive and its keys, refusing unknown or missing keys"""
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
    _, _, keys, optional = PRIMITIVES[kind]
    unknown = set(data) - keys
    missing = keys - optional - set(data)
    if unknown:
        raise LayoutError(f"recipe {path}: unknown key {', '.join(sorted(unknown))}")
    if missing:
        raise LayoutError(f"recipe {path}: missing key {', '.join(sorted(missing))}")
    return kind, data


def load(path):
    """Read a recipe and return its primitive"""
    kind, data = read(path)
    module, name = PRIMITIVES[kind][:2]
    cls = getattr(importlib.import_module(f".{module}", __package__), name)
    return cls(**data)
