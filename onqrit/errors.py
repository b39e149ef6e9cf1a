# ----------------------------------------------------------------------------
# errors.py  Error type of bad input, and checked file reading
# ----------------------------------------------------------------------------
from pathlib import Path


class OnqritError(Exception):
    """Bad input or a failed stage. The command line prints it and exits 2."""


def read_text(path, label):
    """Text of an input file; a missing or binary file is an OnqritError."""
    path = Path(path)
    if not path.is_file():
        raise OnqritError(f"{label} {path} not found")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise OnqritError(f"{label} {path}: not a text file ({error})") from None
