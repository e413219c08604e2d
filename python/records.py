import math


def read_table(path, names, error):
    """Named columns of a whitespace table with a header line, as wrdata writes it.

    Every failure raises error (an exception class) with a message that names the file.
    """
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror or failure}") from None
    except UnicodeDecodeError:
        raise error(f"cannot read {path}: not a text file") from None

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
