# ============================================================================
# wave.py             Reader for ngspice wrdata waveform files
# ============================================================================
from pathlib import Path

import numpy as np

from .errors import WaveformError


def load(path, names=None, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by column name. The scale column
    ("time", "frequency" for a noise run or "v-sweep" for a DC sweep) is
    always present and must increase. When names is given, only those
    columns are returned.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    # read
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # header
    _, columns = lines[0]
    if columns[0] != scale:
        raise WaveformError(
            f"{path}: header must start with a {scale} column, "
            f"found {columns[0]!r}")
    repeated = sorted({name for name in columns if columns.count(name) > 1})
    if repeated:
        raise WaveformError(
            f"{path}: header repeats column {', '.join(repeated)}")
    if names is None:
        wanted = list(columns)
    else:
        missing = [name for name in names if name not in columns]
        if missing:
            raise WaveformError(
                f"{path}: column {', '.join(missing)} missing from header "
                f"({' '.join(columns)})")
        wanted = [scale] + [name for name in names if name != scale]

    # rows
    rows = []
    numbers = []
    for number, fields in lines[1:]:
        if len(fields) != len(columns):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, "
                f"header has {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            for name, field in zip(columns, fields):
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(
                        f"{path}: line {number}, column {name}: "
                        f"{field!r} is not a number") from None
        numbers.append(number)
    if not rows:
        raise WaveformError(f"{path}: header has no data rows below it")
    data = np.array(rows, dtype=float)
    numbers = np.array(numbers)

    # values
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(
            f"{path}: line {numbers[row]}, column {columns[column]}: "
            f"value {data[row, column]} is not finite")

    # repeated points
    # ngspice can write the final time point twice, so identical
    # consecutive rows are merged before time is checked.
    keep = np.concatenate(([True], np.any(data[1:] != data[:-1], axis=1)))
    data = data[keep]
    numbers = numbers[keep]
    if len(data) < 2:
        raise WaveformError(
            f"{path}: {len(data)} distinct data row, at least 2 are needed")

    # scale order
    backward = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if backward.size:
        row = backward[0] + 1
        raise WaveformError(
            f"{path}: {scale} does not increase at line {numbers[row]} "
            f"({data[row, 0]:.6e} after {data[row - 1, 0]:.6e})")

    return {name: np.ascontiguousarray(data[:, columns.index(name)])
            for name in wanted}
