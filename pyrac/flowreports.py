"""What the flow benches share (benches/flow_bench.py, benches/integration_bench.py): reading the stock
flow's logs and its metrics files, where a missing file, unreadable JSON or a figure that is no
number raises BenchError, so that a bench prints a figure only when the flow wrote it."""

import json


class BenchError(Exception):
    """A flow bench cannot read what it needs: the bench fails, it prints no figure."""


def read_text(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def metric(path, key):
    """A number from one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{path}: {key} is {value!r}, not a number")
    return value
