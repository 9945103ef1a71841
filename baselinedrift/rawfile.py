"""ngspice binary raw file reader."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import SpiceError

RAW_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "Option", "No. Variables", "No. Points")


class RawFileError(SpiceError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict[str, np.ndarray]


def read_raw(path) -> list[Plot]:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error})") from None

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = read_plot(path, data, offset)
        plots.append(plot)
    return plots


def read_plot(path: Path, data: bytes, offset: int) -> tuple[Plot, int]:
    start = offset
    header = {}

    def line() -> str:
        nonlocal offset
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header at byte {start} ends early")
        text = data[offset:end].decode("latin-1")
        offset = end + 1
        return text

    while True:
        text = line()
        key, colon, value = text.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unparsed header line {text!r} at byte {start}")
        if key == "Variables":
            break
        if key not in RAW_KEYS or key in header:
            raise RawFileError(f"{path}: unexpected header line {text!r} at byte {start}")
        header[key] = value.strip()

    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: plot at byte {start} has no {key} line")
    flags = header["Flags"].split()
    if "real" not in flags or "complex" in flags:
        raise RawFileError(f"{path}: plot at byte {start} has flags {header['Flags']!r}, "
                           f"only real plots are read")
    try:
        count = int(header["No. Variables"])
        rows = int(header["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: plot at byte {start} has a garbled size") from None
    if count < 1 or rows < 0:
        raise RawFileError(f"{path}: plot at byte {start} has {count} variables and {rows} points")

    names = []
    for position in range(count):
        text = line()
        fields = text.split()
        if len(fields) < 3 or not text.startswith("\t") or fields[0] != str(position):
            raise RawFileError(f"{path}: variable line {text!r} of the plot at byte {start}")
        names.append(fields[1].lower())
    text = line()
    if text != "Binary:":
        raise RawFileError(f"{path}: expected 'Binary:' in the plot at byte {start}, found {text!r}")

    size = 8 * count * rows
    if offset + size > len(data):
        raise RawFileError(f"{path}: plot at byte {start} is truncated "
                           f"({len(data) - offset} of {size} data bytes)")
    table = np.frombuffer(data, dtype="<f8", count=count * rows, offset=offset).reshape(rows, count)
    offset += size

    vectors = {}
    for position, name in enumerate(names):
        column = table[:, position].copy()
        if name in vectors and not np.array_equal(vectors[name], column):
            raise RawFileError(f"{path}: plot at byte {start} has two different vectors named {name}")
        vectors[name] = column
    return Plot(title=header["Title"], name=header["Plotname"], vectors=vectors), offset
