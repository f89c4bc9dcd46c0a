"""Deck writing, shared by every block: the build folder, a block's Jinja2 templates and the written files"""

from pathlib import Path

import jinja2

from rioloop import ROOT

BUILD = ROOT / "build"


def templates(folder):
    """The Jinja2 environment of a block's template folder; an undefined name is an error."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(Path(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return path
