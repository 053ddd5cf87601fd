import numpy as np

HEADER_KEYS = {
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "variables", "values", "binary",
}


class RawFileError(ValueError):
    pass


def read(path):
    """Vectors of a real ngspice raw file, binary or ascii, by name in file order."""
    with open(path, "rb") as file:
        content = file.read()

    header = {}
    names = []
    position = 0
    while True:
        line, position = next_line(content, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if names and line.split()[0].isdigit():
            raise RawFileError(f"{path}: more variables listed than the {len(names)} of No. Variables")
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if key in ("values", "binary"):
            break
        if key == "variables":
            names, position = variables(content, position, count(header, "no. variables", path), path)
        else:
            header[key] = value.strip()

    points = count(header, "no. points", path)
    if not names:
        raise RawFileError(f"{path}: no Variables: list before the data")
    flags = header.get("flags", "").lower().split()
    if "real" not in flags or not set(flags) <= {"real", "padded", "unpadded"}:
        raise RawFileError(f"{path}: flags {header.get('flags')!r}, only real data can be read")

    if key == "binary":
        values = binary_values(content[position:], points, len(names), path)
    else:
        values = ascii_values(content[position:], points, len(names), path)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: file ends inside the header")
    return content[position:end].decode("latin-1").rstrip("\r"), end + 1


def count(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no {key!r} line")
    try:
        number = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: garbled {key!r} line {header[key]!r}") from None
    if number < (1 if key == "no. variables" else 0):
        raise RawFileError(f"{path}: {key!r} is {number}")
    return number


def variables(content, position, number, path):
    names = []
    for index in range(number):
        line, position = next_line(content, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: variable {index} of {number} is {line!r}")
        if fields[1] in names:
            raise RawFileError(f"{path}: variable {fields[1]} appears twice")
        names.append(fields[1])
    return names, position


def binary_values(data, points, width, path):
    size = points * width * 8
    if len(data) < size:
        raise RawFileError(f"{path}: truncated, {len(data)} bytes of data where {points} points need {size}")
    if data[size:].strip():
        raise RawFileError(f"{path}: {len(data) - size} bytes follow the {points} points")
    return np.frombuffer(data, dtype="<f8", count=points * width).reshape(points, width)


def ascii_values(data, points, width, path):
    # every value line ends in a newline, so a file cut inside a number is caught here
    if points and not data.endswith(b"\n"):
        raise RawFileError(f"{path}: truncated inside the last value line")

    fields = data.decode("latin-1").split()
    needed = points * (width + 1)
    if len(fields) < needed:
        raise RawFileError(f"{path}: truncated, {len(fields) // (width + 1)} of {points} points")
    if len(fields) > needed:
        raise RawFileError(f"{path}: {len(fields) - needed} values more than {points} points of {width}")

    table = np.array(fields, dtype=object).reshape(points, width + 1)
    try:
        indices = [int(field) for field in table[:, 0]]
        values = np.array(table[:, 1:], dtype=float)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from None
    if indices != list(range(points)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    return values.reshape(points, width)
