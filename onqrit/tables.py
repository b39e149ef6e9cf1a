# ----------------------------------------------------------------------------
# tables.py  CSV tables validated against their JSON schemas
# ----------------------------------------------------------------------------
import csv
import io
import json
from importlib import resources
from pathlib import Path

import jsonschema_rs

from onqrit.errors import OnqritError


def schema(name):
    text = resources.files("onqrit").joinpath("schemas", f"{name}.json").read_text()
    return json.loads(text)


def _columns(table_schema):
    return list(table_schema["items"]["properties"])


def validate(rows, name):
    """Check rows against the schema NAME; raise OnqritError on the first fault.

    The Rust validator is used because a device table holds some 300,000
    rows, which the pure-Python one took minutes over.
    """
    table_schema = schema(name)
    validator = jsonschema_rs.Draft202012Validator(table_schema)
    if validator.is_valid(rows):
        return table_schema
    errors = sorted(validator.iter_errors(rows), key=lambda error: [str(part) for part in error.instance_path])
    first = errors[0]
    where = "/".join(str(part) for part in first.instance_path) or "table"
    raise OnqritError(f"table {name}: {where}: {first.message}")


def write(rows, name, path):
    """Validate rows, then write them as CSV. A table that fails is not written.

    Every schema refuses a column that it does not name, so after the
    validation each row is written as a plain list in the schema's order.
    """
    rows = [dict(row) for row in rows]
    table_schema = validate(rows, name)
    columns = _columns(table_schema)
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows([_cell(row.get(key)) for key in columns] for row in rows)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buffer.getvalue())
    return path


def read(path, name):
    """Read a table written by write() and convert its columns by the schema."""
    path = Path(path)
    if not path.is_file():
        raise OnqritError(f"table {path} not found")
    table_schema = schema(name)
    types = {key: spec.get("type") for key, spec in table_schema["items"]["properties"].items()}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != _columns(table_schema):
            raise OnqritError(f"table {path}: columns {reader.fieldnames} do not match schema {name}")
        rows = [{key: _parse(value, types[key], path) for key, value in row.items()} for row in reader]
    validate(rows, name)
    return rows


def _cell(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return repr(float(value))
    return value


def _parse(text, kind, path):
    kinds = kind if isinstance(kind, list) else [kind]
    if text == "" and "null" in kinds:
        return None
    try:
        if "boolean" in kinds:
            if text not in ("true", "false"):
                raise ValueError(text)
            return text == "true"
        if "integer" in kinds:
            return int(text)
        if "number" in kinds:
            return float(text)
    except ValueError:
        raise OnqritError(f"table {path}: cannot read {text!r} as {kind}") from None
    return text
