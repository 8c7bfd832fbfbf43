"""Reader for ngspice raw files, binary and ascii."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .report import PostError


class RawFileError(PostError):
    """A raw file is missing, unreadable or lacks what was asked of it."""


def normal_name(name):
    return "".join(name.split()).lower()


def name_aliases(name):
    """Spellings under which ngspice may have written one vector."""
    name = normal_name(name)
    aliases = [name]
    if name.startswith("i(") and name.endswith(")"):
        aliases.append(name[2:-1] + "#branch")
    elif name.endswith("#branch"):
        aliases.append(f"i({name[:-7]})")
    elif name.startswith("v(") and name.endswith(")") and "," not in name:
        aliases.append(name[2:-1])
    elif "(" not in name:
        aliases.append(f"v({name})")
    return aliases


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    flags: tuple
    names: list
    types: list
    data: np.ndarray
    header: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return self.data.shape[0]

    def index(self, name):
        normal = [normal_name(n) for n in self.names]
        for alias in name_aliases(name):
            if alias in normal:
                return normal.index(alias)
        return None

    def has(self, name):
        return self.index(name) is not None

    def vector(self, name):
        column = self.index(name)
        if column is None:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                f"(it holds {', '.join(self.names)})")
        return self.data[:, column].copy()

    def real_vector(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            return values

        # ngspice -r can leave junk in the imaginary part of a complex plot's frequency
        if self.types[self.index(name)].lower() == "frequency":
            return values.real
        if np.any(np.abs(values.imag) > 1e-12 * np.max(np.abs(values.real), initial=0)):
            raise RawFileError(f"{self.path}: vector '{name}' is complex where a real one was expected")
        return values.real

    @property
    def scale(self):
        return self.real_vector(self.names[0])


@dataclass
class RawFile:
    path: Path
    plots: list

    def plot(self, *vectors, plotname=None):
        """The one plot that holds every vector named (and has the plot name, if given)."""
        chosen = [plot for plot in self.plots
                  if all(plot.has(name) for name in vectors)
                  and (plotname is None or plotname.lower() in plot.plotname.lower())]
        if not chosen:
            held = "; ".join(f"'{plot.plotname}': {', '.join(plot.names)}" for plot in self.plots)
            wanted = ", ".join(vectors)
            raise RawFileError(f"{self.path}: no plot holds {wanted} (plots: {held})")
        if len(chosen) > 1:
            raise RawFileError(f"{self.path}: {len(chosen)} plots hold {', '.join(vectors)}, so the choice is ambiguous")
        return chosen[0]


def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    if not content.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = parse_plot(path, content, position)
        plots.append(plot)
    return RawFile(path, plots)


def next_line(path, content, position):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its data section (truncated file)")
    raw_line = content[position:end]
    try:
        line = raw_line.decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header line at byte {position}") from None
    return line, end + 1


def parse_plot(path, content, position):
    header = {}
    names = []
    types = []
    data_format = None

    # header lines
    while position < len(content) and content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    while data_format is None:
        line, position = next_line(path, content, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: bad header line {line!r}")
        if key in ("binary", "values"):
            data_format = key
        elif key == "variables":
            count = header_int(path, header, "no. variables")
            for _ in range(count):
                line, position = next_line(path, content, position)
                fields = line.split()
                if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                    raise RawFileError(f"{path}: bad variable line {line!r}")
                names.append(fields[1])
                types.append(fields[2])
        elif key.replace(" ", "").replace(".", "").isalpha():
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: bad header line {line!r}")

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    variables = header_int(path, header, "no. variables")
    points = header_int(path, header, "no. points")
    if points < 0:
        raise RawFileError(f"{path}: bad point count {points}")
    if variables < 1 or len(names) != variables:
        raise RawFileError(f"{path}: header lists {len(names)} variables, expected {variables}")
    flags = tuple(header["flags"].lower().split())
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded plots are not supported")
    if "complex" not in flags and "real" not in flags:
        raise RawFileError(f"{path}: flags '{header['flags']}' name neither real nor complex")
    is_complex = "complex" in flags
    plotname = header["plotname"]

    if data_format == "binary":
        data, position = parse_binary(path, content, position, plotname, variables, points, is_complex)
    else:
        data, position = parse_values(path, content, position, plotname, variables, points, is_complex)

    plot = Plot(path, header.get("title", ""), plotname, flags, names, types, data, header)
    return plot, position


def header_int(path, header, key):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line before the variables")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: bad '{key}' value {header[key]!r}") from None


def parse_binary(path, content, position, plotname, variables, points, is_complex):
    width = 16 if is_complex else 8
    size = points * variables * width
    available = len(content) - position
    if available < size:
        raise RawFileError(
            f"{path}: plot '{plotname}' is truncated, its data section holds {available} bytes "
            f"where {points} points of {variables} variables need {size}")
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    position += size
    rest = content[position:].lstrip()
    if rest and not rest.lower().startswith(b"title:") and not rest.lower().startswith(b"plotname:"):
        raise RawFileError(
            f"{path}: plot '{plotname}' has more data than its point count ({points}) accounts for, "
            f"or garbage follows it")
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables).copy(), position


def parse_values(path, content, position, plotname, variables, points, is_complex):
    # the section runs up to the next plot's header or the end of the file
    end = len(content)
    for marker in (b"\nTitle:", b"\nPlotname:"):
        found = content.find(marker, position)
        if found >= 0:
            end = min(end, found + 1)
    try:
        tokens = content[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: plot '{plotname}' has a garbled values section") from None

    stride = variables + 1
    if len(tokens) != points * stride:
        found_points = len(tokens) / stride
        raise RawFileError(
            f"{path}: plot '{plotname}' values section holds {found_points:g} points "
            f"where the header says {points} (truncated or garbled)")

    data = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise RawFileError(f"{path}: plot '{plotname}' point {point} is numbered {row[0]!r}")
        try:
            if is_complex:
                for column, token in enumerate(row[1:]):
                    real, comma, imaginary = token.partition(",")
                    if not comma:
                        raise ValueError(token)
                    data[point, column] = complex(float(real), float(imaginary))
            else:
                data[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise RawFileError(f"{path}: plot '{plotname}' point {point} has a garbled value") from None
    return data, end
