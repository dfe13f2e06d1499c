# ============================================================================
# __init__.py   UTCAP package, its error type and file writer
# ============================================================================

import os
import tempfile
from pathlib import Path

__version__ = "0.1.0"


class UtcapError(Exception):
    """A stop whose message names the file, cell or run at fault."""


def write_whole(path, text):
    """Replace PATH in one step. Commands that run side by side prepare the
    same netlists, so a reader must never see a file half written."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb" if isinstance(text, bytes) else "w") as stream:
            stream.write(text)
        # a temporary file is private; the written one takes the usual mode
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
