import csv
import math
import re
from pathlib import Path

SUPPLY_FIGURE = re.compile(r"^\s*supply_ua\s*=\s*(\S+)\s*$")


def read_text(path, error):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror or failure}") from None
    except UnicodeDecodeError:
        raise error(f"cannot read {path}: not a text file") from None


def read_table(path, names, error):
    """Named columns of a whitespace table with a header line, as wrdata writes it.

    Every failure raises error (an exception class) with a message that names the file.
    """
    lines = read_text(path, error).splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise error(f"{path} is empty")

    # header
    header = numbered[0][1]
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise error(f"{path}: column {', '.join(repeated)} appears more than once")
    missing = [name for name in names if name not in header]
    if missing:
        plural = "s" if len(missing) > 1 else ""
        raise error(f"{path}: missing column{plural} {', '.join(missing)}")
    if len(numbered) < 2:
        raise error(f"{path} has a header and no rows")

    # rows
    columns = {name: [] for name in names}
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise error(f"{path} line {number}: {len(fields)} fields, the header has {len(header)}")
        for name in names:
            field = fields[header.index(name)]
            try:
                value = float(field)
            except ValueError:
                raise error(f"{path} line {number}: {name} is not a number ({field!r})") from None
            if not math.isfinite(value):
                raise error(f"{path} line {number}: {name} is not finite ({field})")
            columns[name].append(value)
    return columns


def read_values(path, error):
    """Every figure of a run's values.csv, keyed by (row, where)."""
    reader = csv.DictReader(read_text(path, error).splitlines())
    missing = [name for name in ("row", "where", "value") if name not in (reader.fieldnames or [])]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)} in the header")
    values = {}
    for number, record in enumerate(reader, 2):
        if None in record or None in record.values():
            raise error(f"{path} line {number}: the line does not match the header")
        key = (record["row"].strip(), record["where"].strip())
        if not key[0] or not key[1]:
            raise error(f"{path} line {number}: no row name or place")
        try:
            value = float(record["value"])
        except ValueError:
            raise error(f"{path} line {number}: value is not a number "
                        f"({record['value']!r})") from None
        if not math.isfinite(value):
            raise error(f"{path} line {number}: value is not finite ({record['value']})")
        if key in values:
            raise error(f"{path} line {number}: {key[0]} at {key[1]} appears twice")
        values[key] = value
    if not values:
        raise error(f"{path} holds no figures")
    return values


def supply_figures(run, corners, error):
    """The startup bench's whole-IP supply current at each corner whose log prints it."""
    figures = {}
    for corner in corners:
        log = Path(run) / "startup" / corner / "run.log"
        if not log.exists():
            continue
        lines = log.read_text(errors="replace").splitlines()
        printed = [match.group(1) for match in map(SUPPLY_FIGURE.match, lines) if match]
        if not printed:
            continue
        try:
            value = float(printed[-1])
        except ValueError:
            raise error(f"{log}: supply_ua is not a number ({printed[-1]!r})") from None
        if not math.isfinite(value) or value <= 0:
            raise error(f"{log}: supply_ua is {printed[-1]}")
        figures[corner] = value
    return figures
