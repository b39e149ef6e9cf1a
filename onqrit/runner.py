# ----------------------------------------------------------------------------
# runner.py  ngspice batch runs, run folders and the result cache
# ----------------------------------------------------------------------------
import concurrent.futures
import fcntl
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path, PurePosixPath
from typing import Callable

from onqrit.errors import OnqritError

RUNNER_VERSION = "1"
NGSPICE_MIN = 45
HANG_GUARD_S = 30 * 60

RESULT_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|PPerror|\bfailed!|\baborted\b|timestep too small"
                        r"|is not available or has zero length", re.IGNORECASE)
NO_MODEL_LINE = re.compile(r"^Error: no model available for w=\s*\S+ l=\s*\S+\.?\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)


@dataclass
class Deck:
    """One ngspice batch run.

    outputs are the names that the deck must print as 'name = value', and
    optional those that it may print. alters_length allows ngspice's
    'no model available' line, which follows an accepted alter of a length;
    the caller reads the length back. files are the data files that the deck
    must write into its run folder. reader, when given, reads them from the
    run folder and raises OnqritError or ValueError on a garbled file; its
    return value is the result's data. A fresh run whose files do not read
    fails, and a cached run whose files do not read is simulated again.
    """

    label: str
    text: str
    outputs: tuple
    alters_length: bool = False
    optional: tuple = ()
    files: tuple = ()
    reader: Callable | None = field(default=None, compare=False, repr=False)


@dataclass
class Result:
    label: str
    key: str
    status: str
    values: dict = field(default_factory=dict)
    reason: str = ""
    folder: str = ""
    cached: bool = False
    seconds: float = 0.0
    data: object = None

    @property
    def ok(self):
        return self.status == "ok"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def ngspice_command():
    return os.environ.get("ONQRIT_NGSPICE", "ngspice")


def ngspice_version():
    """The ngspice release number; fails if absent or older than NGSPICE_MIN."""
    return _version(ngspice_command())


@lru_cache(maxsize=None)
def _version(command):
    if shutil.which(command) is None:
        raise OnqritError(f"ngspice ({command}) not found on PATH; ngspice {NGSPICE_MIN} or newer is needed")
    try:
        shown = subprocess.run([command, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise OnqritError(f"ngspice -v failed: {error}") from None
    match = re.search(r"ngspice-(\d+)", shown.stdout + shown.stderr)
    if not match:
        raise OnqritError(f"cannot read the ngspice version from '{command} -v'")
    release = int(match.group(1))
    if release < NGSPICE_MIN:
        raise OnqritError(f"ngspice {release} found; ngspice {NGSPICE_MIN} or newer is needed")
    return release


# ----------------------------------------------------------------------------
# Included files
# ----------------------------------------------------------------------------
def _unquote(text):
    text = text.strip()
    if text[:1] in "\"'":
        quote = text[0]
        end = text.find(quote, 1)
        return text[1:end] if end > 0 else text[1:], text[end + 1:] if end > 0 else ""
    parts = text.split(None, 1)
    return parts[0], parts[1] if len(parts) > 1 else ""


def included_files(text, folder):
    """Every file that the deck text reaches through .include and .lib, recursively."""
    seen = {}

    def walk(body, base, section):
        active = section is None
        for raw in body.splitlines():
            stripped = raw.strip()
            lowered = stripped.lower()
            if section is not None:
                words = lowered.split()
                if words[:1] == [".lib"] and len(words) == 2:
                    active = words[1] == section.lower()
                    continue
                if words[:1] == [".endl"]:
                    if active:
                        return
                    continue
            if not active:
                continue
            match = INCLUDE_LINE.match(stripped)
            if not match:
                continue
            kind = match.group(1).lower()
            name, rest = _unquote(os.path.expandvars(match.group(2)))
            if kind == "lib" and not rest.strip():
                continue
            path = (base / name).resolve()
            if not path.is_file():
                raise OnqritError(f"deck includes {name}, which is not a file (from {base})")
            wanted = rest.split()[0] if kind == "lib" else None
            key = (str(path), wanted)
            if key in seen:
                continue
            seen[key] = path
            walk(path.read_text(errors="replace"), path.parent, wanted)

    walk(text, Path(folder), None)
    return sorted({path for path in seen.values()})


@lru_cache(maxsize=4096)
def _file_digest(path, size, mtime):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def roots(root):
    """Placeholders of the folders whose place must not move a run key.

    They are the build folder that holds the run folders under root, the
    project folder (the working folder) and the kit ($PDK_ROOT), each as
    given and resolved.
    """
    folders = [("$BUILD", Path(root).parent), ("$PROJECT", Path.cwd())]
    if os.environ.get("PDK_ROOT"):
        folders.append(("$PDK_ROOT", Path(os.environ["PDK_ROOT"])))
    found = {}
    for name, folder in folders:
        for form in (os.path.abspath(folder), str(Path(folder).resolve())):
            if form != os.sep:
                found.setdefault(form, name)
    return tuple(sorted(found.items(), key=lambda item: -len(item[0])))


def portable(text, placeholders):
    """Text with every path under a root replaced by the root's placeholder, longest root first."""
    for folder, name in placeholders:
        text = re.sub(re.escape(folder) + r"(?=[/\\\s\"']|$)", lambda _: name, text, flags=re.MULTILINE)
    return text


def run_key(deck, folder=".", placeholders=()):
    """Cache key: deck text, every included file, ngspice version, runner version.

    Paths under the folders of placeholders (from roots()) are hashed with
    the placeholder in their place, and an included file by its content, so
    that the same deck rendered in another clone or against the kit at
    another place gets the same key.
    """
    digest = hashlib.sha256()
    digest.update(f"runner {RUNNER_VERSION}\nngspice {ngspice_version()}\n".encode())
    digest.update(portable(deck.text, placeholders).encode())
    digest.update(" ".join(deck.outputs + ("|",) + tuple(deck.optional)).encode())
    digest.update(str(deck.alters_length).encode())
    if deck.files:
        digest.update(("files " + " ".join(deck.files)).encode())
    for name, path in portable_order(included_files(deck.text, folder), placeholders):
        stat = path.stat()
        digest.update(f"\n{name}\n{_file_digest(str(path), stat.st_size, stat.st_mtime_ns)}".encode())
    return digest.hexdigest()[:20]


def portable_order(paths, placeholders):
    """Each path with its portable name, the kit's files first and then the rest, each by that name.

    The order must not follow the absolute paths: a clone at /ci sorts
    before a kit at /opt and one at /work after it, and the key hashes the
    files in this order. Names compare folder by folder, as paths do, and
    the kit's files come first, which keeps the keys that a clone sorting
    after the kit had before, and with them its cache.
    """
    named = [(portable(str(path), placeholders), path) for path in paths]
    return sorted(named, key=lambda item: (not item[0].startswith("$PDK_ROOT/"), PurePosixPath(item[0]).parts))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def parse_output(log, outputs, alters_length=False, optional=()):
    """Values of the named outputs; raises ValueError on any fault in the log."""
    values = {}
    wanted = set(outputs) | set(optional)
    for line in log.splitlines():
        if NO_MODEL_LINE.match(line.strip()):
            if not alters_length:
                raise ValueError(f"ngspice error: {line.strip()}")
            continue
        if ERROR_LINE.search(line):
            raise ValueError(f"ngspice error: {line.strip()}")
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"unparsable value for {name}: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {text}")
        if name in values and values[name] != value:
            raise ValueError(f"{name} printed twice with different values")
        values[name] = value
    missing = [name for name in outputs if name not in values]
    if missing:
        raise ValueError(f"missing output {', '.join(missing)}")
    return values


LOAD_LINE = re.compile(r"^Netlist loading time\s*=\s*([0-9.eE+-]+)")


def load_seconds(folder):
    """Netlist loading time of a run whose deck printed rusage netloadtime."""
    log = Path(folder) / "ngspice.log"
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        match = LOAD_LINE.match(line.strip())
        if match:
            return float(match.group(1))
    return None


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def _load_cached(folder, deck):
    """An ok result of an earlier run, read again from its log by the present parser.

    The key holds the deck but not the parser, so a parser that has learnt a
    new error line must still see the old log. A record or log that no
    longer reads clean, reads other values, or whose data files do not read,
    is no cache hit: the second item of the answer says why, and the run is
    simulated again.
    """
    result_file = folder / "result.json"
    log_file = folder / "ngspice.log"
    if not result_file.is_file():
        return None, ""
    try:
        data = json.loads(result_file.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        return None, f"result.json does not read ({error})"
    if not isinstance(data, dict) or not isinstance(data.get("values"), dict):
        return None, "result.json holds no record of values"
    if data.get("status") != "ok":
        return None, ""
    if not log_file.is_file():
        return None, "ngspice.log is missing"
    try:
        values = parse_output(log_file.read_text(errors="replace"), deck.outputs, deck.alters_length, deck.optional)
    except ValueError as error:
        return None, f"ngspice.log does not read ({error})"
    if values != data["values"]:
        return None, "ngspice.log gives other values than result.json"
    missing = _missing_files(folder, deck)
    if missing:
        return None, f"data file {missing[0]} is missing"
    if deck.reader is not None:
        try:
            data["data"] = deck.reader(folder)
        except (OnqritError, ValueError) as error:
            return None, f"a data file does not read ({error})"
    return data, ""


def _missing_files(folder, deck):
    return [name for name in deck.files if not (Path(folder) / name).is_file()]


def run_one(deck, root, key=None, placeholders=None, stream=None):
    """Run a deck in root/KEY, or take its cached ok result.

    A lock on the run folder makes a second process that wants the same run
    wait for the first and then take its result from the cache.
    """
    key = key or run_key(deck, placeholders=roots(root) if placeholders is None else placeholders)
    folder = Path(root) / key
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(deck, folder, key, stream)


def _run_locked(deck, folder, key, stream):
    cached, garbled = _load_cached(folder, deck)
    if cached is not None:
        return Result(deck.label, key, "ok", cached["values"], "", str(folder), True, cached.get("seconds", 0.0),
                      cached.get("data"))
    if garbled:
        print(f"onqrit: cached run {folder} of {deck.label} is garbled ({garbled}); simulating it again",
              file=stream or sys.stderr, flush=True)

    (folder / "deck.sp").write_text(deck.text)
    for name in ("result.json", *deck.files):
        stale = folder / name
        if stale.exists():
            stale.unlink()
    command = [ngspice_command(), "-b", "deck.sp"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=HANG_GUARD_S, env=environment)
        log = done.stdout + done.stderr
        code = done.returncode
    except subprocess.TimeoutExpired:
        log, code = "", None
    seconds = time.monotonic() - start
    (folder / "ngspice.log").write_text(log)

    data = None
    if code is None:
        status, values, reason = "failed", {}, f"hung: no end after {HANG_GUARD_S} s"
    elif code != 0:
        status, values, reason = "failed", {}, f"ngspice exit {code}"
    else:
        try:
            values = parse_output(log, deck.outputs, deck.alters_length, deck.optional)
            status, reason = "ok", ""
        except ValueError as error:
            status, values, reason = "failed", {}, str(error)
        missing = _missing_files(folder, deck)
        if status == "ok" and missing:
            noun = "data file" if len(missing) == 1 else "data files"
            status, values, reason = "failed", {}, f"{noun} {', '.join(missing)} not written"
        if status == "ok" and deck.reader is not None:
            try:
                data = deck.reader(folder)
            except (OnqritError, ValueError) as error:
                status, values, reason = "failed", {}, str(error)
    record = {"label": deck.label, "status": status, "values": values, "reason": reason,
              "seconds": round(seconds, 3), "command": shlex.join(command)}
    (folder / "result.json").write_text(json.dumps(record, indent=1))
    return Result(deck.label, key, status, values, reason, str(folder), False, seconds, data)


# ----------------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------------
def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_all(decks, root, stage, stream=None):
    """Run decks on one worker per available core; results in deck order."""
    ngspice_version()
    stream = stream or sys.stderr
    root = Path(root)
    placeholders = roots(root)
    keys = [run_key(deck, placeholders=placeholders) for deck in decks]
    if len(set(keys)) != len(keys):
        raise OnqritError(f"stage {stage}: two decks render the same text")
    results = [None] * len(decks)
    counts = {"done": 0, "cached": 0, "failed": 0}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {pool.submit(run_one, deck, root, key, placeholders, stream): index
                   for index, (deck, key) in enumerate(zip(decks, keys))}
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results[futures[future]] = result
            counts["done"] += 1
            counts["cached"] += result.cached
            counts["failed"] += not result.ok
            print(f"onqrit: {stage}: {counts['done']}/{len(decks)} runs done, "
                  f"{counts['cached']} cached, {counts['failed']} failed"
                  + ("" if result.ok else f" ({result.label}: {result.reason})"),
                  file=stream, flush=True)
    return results
