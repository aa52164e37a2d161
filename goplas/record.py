"""Design record: one JSON object that each stage of `goplas design` extends."""

import dataclasses
import json
import os
from pathlib import Path

import goplas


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


def write_record(record, path):
    path = Path(path)
    text = encode(record)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def read_record(path):
    with open(path) as handle:
        return json.load(handle)
