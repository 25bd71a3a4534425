"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import re
import sys
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def _header(blob, start):
    fields, variables, position = {}, [], start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("header ends before the data")
        line = blob[position:end].decode("ascii", errors="strict").rstrip("\r")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            return fields, variables, line.rstrip(":").lower(), position
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "-1"))
            if count < 1:
                raise RawError("no variable count ahead of the variable list")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError("variable list is cut short")
                words = blob[position:end].decode("ascii").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawError(f"variable line not understood: {' '.join(words)!r}")
                variables.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"header line not understood: {line!r}")
        fields[key.strip().lower()] = value.strip()


def read(path):
    """Every plot in the file, as a list of dicts {name: array}, with 'title' and 'plotname'."""
    try:
        return _read(path)
    except (ValueError, UnicodeDecodeError) as error:
        # A count that is not a number or a byte outside ASCII in the header is a garbled file.
        raise RawError(f"{path}: {error}") from error


def _read(path):
    blob = Path(path).read_bytes()
    if not blob:
        raise RawError(f"{path} is empty")
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        fields, variables, kind, position = _header(blob, position)
        if "no. points" not in fields or "flags" not in fields:
            raise RawError(f"{path}: header lacks points or flags")
        points = int(fields["no. points"])
        complex_data = "complex" in fields["flags"].lower()
        width = len(variables)
        if kind == "binary":
            dtype = np.complex128 if complex_data else np.float64
            size = points * width * np.dtype(dtype).itemsize
            if position + size > len(blob):
                raise RawError(f"{path}: binary data holds {len(blob) - position} bytes, {size} expected")
            data = np.frombuffer(blob, dtype=dtype, count=points * width, offset=position).reshape(points, width)
            position += size
        else:
            data, position = _ascii(blob, position, points, width, complex_data, path)
        if points and not np.all(np.isfinite(data)):
            raise RawError(f"{path}: data holds values that are not finite")
        plot = {name: data[:, index] for index, name in enumerate(variables)}
        plot["title"], plot["plotname"] = fields.get("title", ""), fields.get("plotname", "")
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _ascii(blob, position, points, width, complex_data, path):
    """Values in ASCII: each point is its index followed by one number a variable."""
    text = blob[position:].decode("ascii", errors="strict")
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    words = re.finditer(r"\S+", text)
    data = np.empty((points, width), dtype=np.complex128 if complex_data else np.float64)
    end = 0
    for point in range(points):
        word = next(words, None)
        if word is None or word[0] != str(point):
            raise RawError(f"{path}: point {point} is missing")
        for column in range(width):
            word = next(words, None)
            if word is None:
                raise RawError(f"{path}: point {point} is cut short")
            if complex_data:
                real, _, imaginary = word[0].partition(",")
                if not (re.fullmatch(number, real) and re.fullmatch(number, imaginary)):
                    raise RawError(f"{path}: {word[0]!r} is not a complex number")
                data[point, column] = complex(float(real), float(imaginary))
            else:
                if not re.fullmatch(number, word[0]):
                    raise RawError(f"{path}: {word[0]!r} is not a number")
                data[point, column] = float(word[0])
            end = word.end()
    return data, position + end


def plot(path, name=None):
    """The single plot of a file, or the one whose plotname contains name."""
    plots = read(path)
    if name is not None:
        plots = [one for one in plots if name.lower() in one["plotname"].lower()]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots match {name!r}, one expected")
    return plots[0]


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise RawError(f"no vector {name}; there are {', '.join(k for k in data if k not in ('title', 'plotname'))}")
    values = data[key]
    return values.real if np.iscomplexobj(values) and not np.any(values.imag) else values



def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])

if __name__ == "__main__":
    for one in read(sys.argv[1]):
        print(one["plotname"], len(one) - 2, "vectors,", len(next(iter(one.values()))), "points")
