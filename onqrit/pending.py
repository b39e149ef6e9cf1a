# ----------------------------------------------------------------------------
# pending.py  Reader and gate check of signoff/pending
# ----------------------------------------------------------------------------
import re
from pathlib import Path

from onqrit.errors import OnqritError

# Accuracy gates may never stand on the list: signoff spec rows that judge
# the fit, the playback and the independent samples, and signoff's own
# checks of kit medians and timed arcs.
GATE_ROWS = ("fit_mu", "fit_sigma", "playback", "independent_mean", "independent_sigma")
GATE_CHECKS = ("reference", "arcs", "slack")

KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+)+$")


def read(path):
    """Rows of the pending list as (key, reason); a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise OnqritError(f"pending list {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if not KEY.match(parts[0]):
            raise OnqritError(f"{path}:{number}: '{parts[0]}' is not a NAME:CHECK key")
        if len(parts) < 2 or not parts[1].strip():
            raise OnqritError(f"{path}:{number}: row {parts[0]} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def cases_named(rows, part):
    """(point, case) of every row onqrit:PART:POINT_CASE, a case that misses in that part."""
    found = set()
    for key, _ in rows:
        parts = key.split(":")
        if parts[:2] == ["onqrit", part] and len(parts) == 3:
            point, _, case = parts[2].partition("_")
            found.add((point, case))
    return found


def gate_rows(rows):
    """Rows that put an accuracy gate on the list."""
    found = []
    for key, reason in rows:
        parts = key.split(":")
        if parts[0] == "onqrit":
            continue
        check = parts[1] if len(parts) > 1 else ""
        item = parts[2].split("/")[0] if len(parts) > 2 else ""
        if check in GATE_CHECKS or (check == "spec" and (item in GATE_ROWS or item == "*")):
            found.append((key, reason))
    return found


def check(path):
    """Print the list; return the number of accuracy gates that stand on it."""
    rows = read(path)
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:<40} {reason}")
    gates = gate_rows(rows)
    for key, _ in gates:
        print(f"onqrit: error: accuracy gate {key} stands on the pending list")
    return len(gates)
