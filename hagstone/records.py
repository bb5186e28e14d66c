import math
from pathlib import Path


class RecordError(ValueError):
    pass


def read_column(path, count=None):
    """Values from the last column of a whitespace-separated record, one sample a line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record not found")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            value = float(fields[-1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: not finite: {line.strip()!r}")
        values.append(value)
    if not values:
        raise RecordError(f"{path}: empty record")
    if count is not None and len(values) != count:
        raise RecordError(f"{path}: {len(values)} samples, expected {count}")
    return values


def read_codes(path, count=None, bits=5):
    """Integer output codes, checked against the converter's range."""
    codes = []
    for value in read_column(path, count):
        code = round(value)
        if abs(code - value) > 1e-6 or not 0 <= code < 2 ** bits:
            raise RecordError(f"{path}: {value} is not a {bits}-bit code")
        codes.append(code)
    return codes
