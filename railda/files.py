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


class RepeatedKey(yaml.YAMLError):
    pass


class _StrictLoader(yaml.SafeLoader):
    """The safe loader, refusing a key given twice in one mapping.

    PyYAML keeps the last of two equal keys without a word, so `vdd: 1.2` followed by
    `vdd: 1.8` would size at 1.8 V.
    """

    def construct_mapping(self, node, deep=False):
        first_line = {}
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key = self.construct_object(key_node, deep=True)
            try:
                hash(key)
            except TypeError:
                continue
            line = key_node.start_mark.line + 1
            if key in first_line:
                raise RepeatedKey(f"key {key!r} is given twice, on lines {first_line[key]} and {line}")
            first_line[key] = line
        return super().construct_mapping(node, deep)


def load_yaml(text):
    """YAML text as data, with every key of a mapping given once."""
    return yaml.load(text, Loader=_StrictLoader)


def read_mapping(path, what, error):
    """A YAML file that must hold a mapping; `error` is raised with `what` it should have been."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} not found: {path}")
    try:
        data = load_yaml(path.read_text())
    except RepeatedKey as problem:
        raise error(f"{path}: {problem}") from None
    except yaml.YAMLError as problem:
        raise error(f"{path}: not valid YAML ({problem})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: expected a mapping of keys")
    return data


def check_keys(table, key, keys, path, error):
    """Every one of `keys` in the mapping `table` of the record's `key`, and no other; the first is named."""
    for name in keys:
        if name not in table:
            raise error(f"{path}: missing key {key}.{name}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise error(f"{path}: unknown key {key}.{unknown[0]}")
