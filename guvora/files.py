"""Reading the project's YAML files, and writes that leave the old file in place when the new one fails."""

import os
import tempfile
from contextlib import contextmanager
from pathlib import Path

import yaml

from guvora import Error


@contextmanager
def replacing(*paths):
    """Yield temporary paths; move them over the real ones only if the block ends cleanly."""
    paths = [Path(path) for path in paths]
    temporary = []
    try:
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=path.suffix, dir=path.parent)
            os.close(handle)
            temporary.append(Path(name))
        yield temporary
        for new, path in zip(temporary, paths):
            os.replace(new, path)
    finally:
        for new in temporary:
            if new.exists():
                new.unlink()


def read_yaml(path, what):
    """A YAML file that holds a table; what names it in the error line."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise Error(f"{what}: cannot read {path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        at = f" at line {mark.line + 1}" if mark else ""
        raise Error(f"{what}: {path.name} is not valid YAML{at}") from None
    if not isinstance(data, dict):
        raise Error(f"{what}: {path.name} does not hold a table")
    return data


def pending_rows(path, prefix):
    """(line number, line) of every row of a pending list that starts with prefix."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise Error(f"cannot read the pending list {path}: {error.strerror}") from None
    return [(number, line.rstrip()) for number, line in enumerate(text.splitlines(), 1) if line.startswith(prefix)]
