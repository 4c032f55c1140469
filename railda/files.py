"""Reading the project's YAML inputs, and the templates of the generated netlists."""

from pathlib import Path

import jinja2
import yaml

# the templates of every generated netlist
templates = jinja2.Environment(
    loader=jinja2.PackageLoader("railda", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def read_mapping(path, what, error):
    """A YAML file that must hold a mapping; `error` is raised with `what` it should have been."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} not found: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as problem:
        raise error(f"{path}: not valid YAML ({problem})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: expected a mapping of keys")
    return data
