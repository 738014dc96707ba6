import re
from pathlib import Path

import numpy as np

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_IS_NUMBER = re.compile(_NUMBER + r"\Z")
_VALUE_LINE = re.compile(r"\s*([A-Za-z_@][\w.:#@\[\]()]*)\s*=(.*)\Z")
_MEAS_EXTRAS = re.compile(r"(?:\s+[A-Za-z_]\w*=\s*" + _NUMBER + r")*\s*\Z")

# ngspice's own resource report at the end of a batch run
_NGSPICE_REPORT = (re.compile(r"\s*Stack = \d+ bytes\.\s*\Z"),)


def _number(token, where):
    # float() alone would also take nan, inf and 1_000
    if not _IS_NUMBER.match(token):
        raise ValueError(f"{where}: {token!r} is not a number")
    return float(token)


def _columns(header, path):
    """(name, first column, is_complex) of each vector after the scale."""
    vectors = []
    index = 1
    while index < len(header):
        name = header[index]
        run = 1
        while index + run < len(header) and header[index + run] == name:
            run += 1
        if run > 2:
            raise ValueError(f"{path}: vector {name!r} is written {run} times in a row")
        vectors.append((name, index, run == 2))
        index += run

    seen = {header[0]}
    for name, _, _ in vectors:
        if name in seen:
            # Without wr_singlescale the scale repeats before every vector, and a
            # vector written twice cannot be told from a complex one.
            raise ValueError(f"{path}: column name {name!r} appears twice; "
                             "set wr_singlescale and write each vector once")
        seen.add(name)
    return vectors


def read_wrdata(path, names):
    """Vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector has its name twice in the header, over its real and
    imaginary columns.  Names match without regard to case, as in ngspice.
    """
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    lines = text.rstrip().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: empty file")

    header = lines[0].lower().split()
    if _IS_NUMBER.match(header[0]):
        raise ValueError(f"{path}: no header line; set wr_vecnames")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    # A name with a blank in it (an unnamed expression) splits into more header
    # fields than there are columns.  Such files are refused, because the
    # columns can then no longer be assigned; name the expression with let.
    table = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{row + 2}: {len(fields)} fields, header has {len(header)}")
        table[row] = [_number(field, f"{path}:{row + 2}") for field in fields]

    scale = table[:, 0]
    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError(f"{path}: scale {header[0]!r} is not strictly monotonic")

    vectors = {name: (column, is_complex) for name, column, is_complex in _columns(header, path)}
    result = {header[0]: scale}
    for name in names:
        key = name.lower()
        if key == header[0]:
            result[name] = scale
            continue
        if key not in vectors:
            raise ValueError(f"{path}: no vector {name!r} (has {', '.join(vectors) or 'none'})")
        column, is_complex = vectors[key]
        if not is_complex:
            result[name] = table[:, column].copy()
            continue
        real, imag = table[:, column], table[:, column + 1]
        if np.array_equal(real, imag) and np.any(real != 0):
            raise ValueError(f"{path}: {name!r} has equal real and imaginary columns; "
                             "is a real vector written twice?")
        result[name] = real + 1j * imag
    return result


def read_values(text):
    """Figures printed as `name = number` by .meas, print or echo."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if len(line) > 1 and line[0] == line[-1] == '"':
            line = line[1:-1]
        match = _VALUE_LINE.match(line)
        if not match or any(pattern.match(line) for pattern in _NGSPICE_REPORT):
            continue

        name, rest = match.group(1), match.group(2)
        fields = rest.split(None, 1)
        if not fields:
            raise ValueError(f"line {number}: {name} has no value")
        value = _number(fields[0], f"line {number}: {name}")
        if len(fields) > 1 and not _MEAS_EXTRAS.match(" " + fields[1]):
            raise ValueError(f"line {number}: {name} is followed by {fields[1]!r}")

        # A .meas is printed again by every later run of the same analysis.
        if name in values and values[name] != value:
            raise ValueError(f"line {number}: {name} printed twice with different values")
        values[name] = value
    return values


def pick(text, names):
    """The named figures of a log, each printed as `name = number` by .meas, print or echo.

    Other lines are ignored. A name that is missing, failed, or printed twice
    with different values raises.
    """
    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.I | re.M)
        values = {match.group(1) for match in pattern.finditer(text)}
        if not values:
            raise ValueError(f"{name} was not printed")
        if len(values) > 1:
            raise ValueError(f"{name} was printed with different values: {sorted(values)}")
        found[name] = _number(values.pop(), name)
    return found
