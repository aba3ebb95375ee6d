"""The part that every bench's post step shares: read the settings that
signoff passes in the environment, read the bench's waveform table, and print
its figures as name = value lines, or an error and status 1."""

import os
import sys
from pathlib import Path

from whisar.measure import MeasureError
from whisar.wrdata import TableError, read_table


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


def run(table_name, settings, figures):
    """Print figures(table, *values) for the settings named in the environment.

    settings maps each environment variable to the label that the log gives it.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = [environment_number(name) for name in settings]
        described = ", ".join(f"{label} = {value:g}" for label, value in zip(settings.values(), values))
        print(f"reading {folder / table_name} at {described}", file=sys.stderr)
        results = figures(read_table(folder / table_name), *values)
    except (MeasureError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:g}")
    return 0
