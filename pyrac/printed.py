"""The figures that a bench printed: every 'name = number' line of a run folder's logs.

signoff judges each value printed under a name (signoff help spec); the datasheet, the crossing
table and the offset spread read the same lines back from the run folders that a run left. One
reader serves them all: a line is a figure when it is a name, '=', and one number (nan and inf
included), alone on the line; a later line of the same name wins, as in the logs' order.
"""

import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
LOGS = ("run.log", "post.log", "command.log")   # the deck's, its post script's, a command bench's


class PrintedError(RuntimeError):
    """A run folder without any of the logs asked for, or without a figure that is required."""


def lines(text):
    """{name: value} of the figure lines of one text; a later line wins."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def figures(folder, logs=LOGS):
    """{name: value} over the logs of a run folder, in the order of logs; raises PrintedError when
    the folder holds none of them."""
    folder, found, seen = Path(folder), {}, False
    for name in logs:
        path = folder / name
        if path.is_file():
            seen = True
            found.update(lines(path.read_text(errors="replace")))
    if not seen:
        raise PrintedError(f"{folder}: none of {', '.join(logs)}")
    return found


def required(folder, names, logs=LOGS):
    """The figures of a run folder, raising PrintedError unless each of names is there and finite."""
    found = figures(folder, logs)
    for name in names:
        value = found.get(name)
        if value is None or value != value or value in (float("inf"), float("-inf")):
            raise PrintedError(f"{folder}: no figure {name}")
    return found
