"""What the plot scripts share."""

import re

from whisar.wrdata import TableError


def deck_parameter(deck, name):
    """The value of .param NAME=VALUE in a run's deck or header."""
    if not deck.is_file():
        raise TableError(f"{deck}: no such deck")
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck.read_text(), re.MULTILINE)
    if not match:
        raise TableError(f"{deck}: no .param {name}")
    try:
        return float(match[1])
    except ValueError:
        raise TableError(f"{deck}: .param {name} = {match[1]!r} is not a number") from None
