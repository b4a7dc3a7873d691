"""Writes that leave the old file in place when the new one fails."""

import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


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
