"""The project's blocks. Each block is a package of its own here: its facts (name, pins, probed nets, limits) in
its __init__, and its model, design choices, templates, benches and layout recipe in its modules. Blocks import
the shared machinery (rioloop.sim, rioloop.layout.rows, rioloop.extract, rioloop.checks, rioloop.views); the shared
machinery takes a block's facts as arguments, and its command lines look them up by name with facts()."""

import importlib
import re


class BlockError(ValueError):
    pass


def facts(name):
    """The package of the named block, whose module-level names are its facts."""
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise BlockError(f"{name!r} is not a block name")
    module = f"rioloop.blocks.{name}"
    try:
        return importlib.import_module(module)
    except ModuleNotFoundError as error:
        if error.name != module:
            raise
        raise BlockError(f"there is no block {name} (no package {module})") from None
