"""Design record: one JSON object that each stage of `goplas design` extends."""

import dataclasses
import json
import math
import os
from pathlib import Path

import goplas


class RecordError(ValueError):
    """A design record the tool can't write."""


def new_record(spec, spec_path, spec_sha256):
    return {
        "design": spec.name,
        "tool": {"name": "goplas", "version": goplas.__version__},
        "specification": {
            "path": str(spec_path),
            "sha256": spec_sha256,
            "values": dataclasses.asdict(spec),
        },
    }


def run_stages(record, spec, stages):
    """Run each (name, function) in turn and store its result under its name."""
    for name, function in stages:
        if name in record:
            raise ValueError(f"stage {name}: the record already holds {name!r}")
        record[name] = function(record, spec)
    return record


def encode(record):
    # allow_nan=False makes a NaN from any stage fail here, not in the next reader
    return json.dumps(record, sort_keys=True, indent=2, allow_nan=False) + "\n"


def write_record(record, path, key="--build"):
    """Write the record through a partial file, so that a failed write leaves an earlier record whole."""
    path = Path(path)
    text = encode(record)
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise RecordError(f"{key}: can't make the folder {path.parent} ({error.strerror or error})") from None
    if path.is_dir():
        raise RecordError(f"{key}: {path} is a folder, so the record can't be written there")

    try:
        handle = open(partial, "w")
    except OSError as error:
        raise RecordError(f"{key}: can't write {partial} ({error.strerror or error})") from None
    try:
        with handle:
            handle.write(text)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise RecordError(f"{key}: can't write {path} ({error.strerror or error})") from None
    return path


def read_record(path):
    with open(path) as handle:
        return json.load(handle)


def positive(value, where, error=ValueError):
    """A finite number above 0 read at where, as a float; anything else raises error."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise error(f"record: {where} is {value!r}, expected a number above 0")
    return float(value)


def entry(holder, key, where, kind=dict, error=ValueError):
    """holder[key] when holder is an object and the value is of kind; anything else raises error."""
    value = holder.get(key) if isinstance(holder, dict) else None
    if not isinstance(value, kind):
        raise error(f"record: no {where}")
    return value


def held_flags(stored, rows, name, error=ValueError):
    """Raise error unless every judged row has a pass flag in stored, the record's own list, that agrees with it."""
    if not isinstance(stored, list):
        raise error(f"record: {name}.checks is {stored!r}, expected a list")
    flags = {}
    for item in stored:
        if not (isinstance(item, dict) and isinstance(item.get("figure"), str)
                and isinstance(item.get("pass"), bool)):
            raise error(f"record: {name}.checks holds {item!r}, expected a figure and a pass flag")
        flags[item["figure"]] = item["pass"]
    for row in rows:
        if row["figure"] not in flags:
            raise error(f"record: {name}.checks has no flag for {row['figure']}")
        if flags[row["figure"]] != row["pass"]:
            raise error(f"record: the flag of {name}.{row['figure']} says "
                        f"{'pass' if flags[row['figure']] else 'miss'}, and its figure says the opposite")
    return rows


def miss_text(name, row, number):
    """One line of a check row: the figure, its value and limit through number, and the key to change."""
    if "max" not in row:
        limit = f"at least {number(row['min'])}"
    elif "min" not in row:
        limit = f"at most {number(row['max'])}"
    else:
        limit = f"{number(row['min'])} to {number(row['max'])}"
    return f"{name}.{row['figure']} = {number(row['value'])} ({row['about']}), limit {limit}; key {row['key']}"


def check_row(figure, value, unit, about, key=None, low=None, high=None):
    """A check of a stage: the figure, its value and limits, the key to change, and whether it passes."""
    row = {"figure": figure, "about": about, "value": value, "unit": unit,
           "pass": (low is None or value >= low) and (high is None or value <= high)}
    if key is not None:
        row["key"] = key
    if low is not None:
        row["min"] = low
    if high is not None:
        row["max"] = high
    return row
