"""Waveforms from ngspice wrdata files."""

import dataclasses
import re

import numpy as np


class WaveformError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Waves:
    path: str
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])


def vector_key(name):
    """Kind and last hierarchical part of a vector name, so v(xcore.xrep.sa_in) matches sa_in."""
    name = name.strip().lower()
    wrapped = re.fullmatch(r"([vi])\((.+)\)", name)
    if name.endswith("#branch"):
        kind, inner = "i", name[: -len("#branch")]
    elif wrapped:
        kind, inner = wrapped[1], wrapped[2]
    else:
        kind, inner = "v", name
    return kind, inner.rsplit(".", 1)[-1]


def read_wrdata(path, names):
    """Read a transient wrdata file holding exactly the vectors in names.

    Both layouts are accepted: one time column (wr_singlescale) or a time
    column before every vector, with or without the wr_vecnames header.
    With a header the vectors are found by name, without one by position.
    Anything short of a complete, numeric, time-ordered table raises
    WaveformError.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    try:
        with open(path, encoding="ascii") as file:
            text = file.read()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None

    if not text.strip():
        raise WaveformError(f"{path}: empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: truncated (last line has no end)")

    lines = text.rstrip("\n").split("\n")
    header = None
    first = lines[0].split()
    if first and not _is_number(first[0]):
        header, lines = first, lines[1:]
    if any(not line.strip() for line in lines):
        raise WaveformError(f"{path}: blank line inside the table (one plot per file is expected)")
    if len(lines) < 2:
        raise WaveformError(f"{path}: fewer than two time points")

    width = len(header) if header else len(lines[0].split())
    for number, line in enumerate(lines, start=2 if header else 1):
        if len(line.split()) != width:
            raise WaveformError(f"{path}: line {number} has {len(line.split())} columns, expected {width}")
    try:
        table = np.array(" ".join(lines).split(), dtype=float).reshape(len(lines), width)
    except ValueError:
        for number, line in enumerate(lines, start=2 if header else 1):
            for token in line.split():
                if not _is_number(token):
                    raise WaveformError(f"{path}: line {number}: '{token}' is not a number") from None
        raise
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise WaveformError(f"{path}: line {row + (2 if header else 1)} holds a value that is not finite")

    scale_columns, vector_columns, labels = _layout(path, header, width, len(names))
    time = table[:, scale_columns[0]]
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], time):
            raise WaveformError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        row = int(np.flatnonzero(np.diff(time) < 0)[0])
        raise WaveformError(f"{path}: time runs backwards at line {row + (3 if header else 2)}")

    columns = {}
    for position, name in enumerate(names):
        index = _find(path, name, labels) if labels else position
        columns[name] = table[:, vector_columns[index]]
    return Waves(str(path), time, columns)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(path, header, width, count):
    """Scale columns, vector columns and vector labels (None without a header)."""
    if header:
        scale = header[0].lower()
        if any(_is_number(token) for token in header):
            raise WaveformError(f"{path}: header mixes names and numbers")
        paired = width % 2 == 0 and all(token.lower() == scale for token in header[::2])
        if paired:
            vectors = list(range(1, width, 2))
            scales = list(range(0, width, 2))
        else:
            vectors = list(range(1, width))
            scales = [0]
        labels = [header[column] for column in vectors]
        if len(labels) != count:
            raise WaveformError(f"{path}: holds {len(labels)} vectors ({' '.join(labels)}), expected {count}")
        return scales, vectors, labels

    if width == count + 1:
        return [0], list(range(1, width)), None
    if width == 2 * count:
        return list(range(0, width, 2)), list(range(1, width, 2)), None
    raise WaveformError(f"{path}: {width} columns do not fit {count} vectors in either wrdata layout")


def _find(path, name, labels):
    exact = [index for index, label in enumerate(labels) if label.lower() == name.lower()]
    if len(exact) == 1:
        return exact[0]
    near = [index for index, label in enumerate(labels) if vector_key(label) == vector_key(name)]
    if len(near) == 1:
        return near[0]
    if not near:
        raise WaveformError(f"{path}: no vector {name} among {' '.join(labels)}")
    raise WaveformError(f"{path}: {name} matches more than one of {' '.join(labels)}")
