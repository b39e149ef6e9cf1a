# ----------------------------------------------------------------------------
# errors.py  Error type of bad input and failed stages
# ----------------------------------------------------------------------------


class OnqritError(Exception):
    """Bad input or a failed stage. The command line prints it and exits 2."""
