import math
import re
import xml.etree.ElementTree as ElementTree


def read_count(text, name):
    """The value of the one line 'name = N' in a simulation log, N a count."""
    values = []
    for line in text.splitlines():
        key, separator, value = line.partition("=")
        if separator and key.strip() == name:
            values.append(value.strip())
    if len(values) != 1:
        raise ValueError(f"{name}: {len(values)} lines in the log, expected exactly one")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{name}: '{values[0]}' is not a count")
    return int(values[0])


def read_figures(text, names):
    """Every line is 'name = number'; each of names must be there once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, separator, value = line.partition("=")
        key = key.strip()
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not separator or not key or not math.isfinite(figure):
            raise ValueError(f"line {number} is not 'name = number': {line!r}")
        if key in figures:
            raise ValueError(f"{key} is given twice")
        figures[key] = figure
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


def count_route_violations(text):
    """Markers in the detailed router's DRC report, one 'violation type:' line each."""
    return sum(1 for line in text.splitlines() if line.strip().lower().startswith("violation type:"))


def count_klayout_violations(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"unreadable KLayout report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError("not a KLayout report database with an items list")
    return len(items.findall("item"))
