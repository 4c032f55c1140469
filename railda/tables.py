"""reStructuredText tables for doc/, and the check of a committed table against its build."""

import itertools
import re
from pathlib import Path


class TableError(ValueError):
    pass


# Stands for a run's name in a table generated to be checked against its committed copy
RUN_MARK = "\x00run\x00"


def rst_table(header, body):
    """A simple reStructuredText table as a list of lines."""
    sizes = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = " ".join("=" * size for size in sizes)
    lines = [rule, " ".join(cell.ljust(size) for cell, size in zip(header, sizes)).rstrip(), rule]
    lines += [" ".join(cell.ljust(size) for cell, size in zip(line, sizes)).rstrip() for line in body]
    lines.append(rule)
    return lines


def check_generated(generated, committed_path):
    """The committed table must be the generated one, line by line, whatever runs it names."""
    path = Path(committed_path)
    if not path.is_file():
        raise TableError(f"committed table not found: {path}")
    committed = path.read_text().splitlines()
    for number, (want, have) in enumerate(itertools.zip_longest(generated.splitlines(), committed), 1):
        if want is None:
            raise TableError(f"{path}:{number}: a line past the end of the table as generated")
        if have is None:
            raise TableError(f"{path}: ends at line {number - 1}, before the generated line "
                             f"{want.replace(RUN_MARK, '<run>')!r}")
        if not re.fullmatch(".+".join(re.escape(part) for part in want.split(RUN_MARK)), have):
            raise TableError(f"{path}:{number}: {have!r}, generated from this build: "
                             f"{want.replace(RUN_MARK, '<run>')!r}")
