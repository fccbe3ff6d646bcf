import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .grid import StudyError


@dataclass(frozen=True)
class Rows:
    cell: dict          # the cell's [[cell]] entry, or none
    corners: list
    benches: list
    specs: list


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def rows(cell, config="signoff/galder.toml", limits="signoff/galder.limits.toml"):
    """The cell's entry, benches and margin rows from the library's configuration, and the corners of its limits."""
    library, specification = _read(config), _read(limits)
    entries = [entry for entry in library.get("cell", []) if entry.get("name") == cell]
    benches = [bench for bench in library.get("bench", []) if bench.get("name", "").endswith(f"_{cell}")]
    specs = [spec for spec in specification.get("spec", []) if spec.get("name", "").endswith(f"_{cell}")]
    corners = specification.get("corner", [])
    if not specs:
        raise StudyError(f"{limits}: no [[spec]] row of {cell}")
    if not corners:
        raise StudyError(f"{limits}: no [[corner]]")
    named = {bench["name"] for bench in benches}
    for spec in specs:
        bench = spec.get("figure", "").split(".")[0]
        if bench not in named:
            raise StudyError(f"{config}: the row {spec['name']} reads the bench {bench}, which is no [[bench]] "
                             f"of {cell}")
    return Rows(entries[0] if entries else None, corners, benches, specs)


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise StudyError(f"a configuration cannot hold {value}")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    raise StudyError(f"a configuration cannot hold {value!r}")


def _table(header, table):
    return [header] + [f"{key} = {_value(value)}" for key, value in table.items()] + [""]


def text(name, cell, folder, site_lef, rows):
    """A configuration of the one cell laid out in folder, with its corners, benches and margin rows."""
    lines = ['kind = "cells"', 'kit = "sky130"', f"name = {_value(name)}", ""]
    lines += _table("[library]", {"cells": [cell],
                                  "layout": f"{folder}/gds/{{cell}}.gds",
                                  "schematic": f"{folder}/{{cell}}.spice",
                                  "lef": [f"{folder}/lef/{{cell}}.lef", str(site_lef)],
                                  "parasitics": "rc"})
    if rows.cell:
        lines += _table("[[cell]]", rows.cell)
    for corner in rows.corners:
        lines += _table("[[corner]]", corner)
    for bench in rows.benches:
        lines += _table("[[bench]]", bench)
    for spec in rows.specs:
        lines += _table("[[spec]]", spec)
    return "\n".join(lines)
