import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, title, plotname, names, types, values):
        self.title = title
        self.plotname = plotname
        self.names = names
        self.types = types
        self.values = values

    def __getitem__(self, name):
        return self.values[:, self.names.index(name)]


def read(path):
    """Return the names and columns of the first plot in an ngspice raw file."""
    plot = read_plots(path)[0]
    return plot.names, {name: plot[name] for name in plot.names}


def read_plots(path):
    with open(path, "rb") as file:
        content = file.read()

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(content, position)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def _read_plot(content, position):
    header = {}
    names = []
    types = []
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError("header ends before Values: or Binary:")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue

        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"garbled header line {line!r}")

        if key in ("title", "date", "plotname", "flags", "command", "option", "dimensions"):
            header.setdefault(key, rest.strip())
        elif key == "no. variables":
            header["variables"] = _count(rest, "No. Variables", minimum=1)
        elif key == "no. points":
            header["points"] = _count(rest, "No. Points", minimum=0)
        elif key == "variables":
            if "variables" not in header:
                raise RawFileError("Variables: before No. Variables:")
            for index in range(header["variables"]):
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawFileError("variable list ends early")
                fields = content[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"bad variable line {fields!r}")
                names.append(fields[1].lower())
                types.append(fields[2].lower())
        elif key in ("values", "binary"):
            break
        else:
            raise RawFileError(f"unknown header line {line!r}")

    for needed in ("flags", "variables", "points"):
        if needed not in header:
            raise RawFileError(f"header has no {needed} line")
    if not names:
        raise RawFileError("header has no Variables: list")

    complex_data = _flags(header["flags"])
    shape = (header["points"], header["variables"])
    if key == "binary":
        values, position = _binary(content, position, shape, complex_data)
    else:
        values, position = _ascii(content, position, shape, complex_data)
    plot = Plot(header.get("title", ""), header.get("plotname", ""), names, types, values)
    return plot, position


def _count(text, label, minimum):
    try:
        number = int(text.strip())
    except ValueError:
        raise RawFileError(f"bad number in {label}: {text.strip()!r}") from None
    if number < minimum:
        raise RawFileError(f"{label} is {number}")
    return number


def _flags(text):
    words = text.lower().split()
    for word in words:
        if word not in ("real", "complex", "padded"):
            raise RawFileError(f"unsupported flag {word!r}")
    if words.count("real") + words.count("complex") != 1:
        raise RawFileError(f"flags {text!r} give neither real nor complex")
    return "complex" in words


def _binary(content, position, shape, complex_data):
    points, variables = shape
    width = 2 if complex_data else 1
    size = points * variables * width * 8
    if len(content) - position < size:
        raise RawFileError(f"binary data holds {len(content) - position} bytes, header needs {size}")

    values = np.frombuffer(content, dtype="<f8", count=points * variables * width, offset=position)
    values = values.reshape(points, variables * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    position += size

    # only another plot may follow the data
    rest = content[position:]
    if not rest.strip():
        position = len(content)
    elif not rest.lower().startswith((b"title:", b"plotname:")):
        raise RawFileError("unexpected bytes after the binary data")
    return values.copy(), position


def _ascii(content, position, shape, complex_data):
    points, variables = shape

    # value lines are indented, the next plot's header is not
    end = position
    while end < len(content) and content[end:end + 1] in (b" ", b"\t", b"\n", b"\r"):
        end = content.find(b"\n", end)
        end = len(content) if end < 0 else end + 1
    text = content[position:end].decode("latin-1")
    if text and not text.endswith("\n"):
        raise RawFileError("last value line is cut off")

    tokens = text.split()
    if len(tokens) != points * (variables + 1):
        raise RawFileError(f"ASCII data holds {len(tokens)} fields, header needs {points * (variables + 1)}")

    table = np.array(tokens, dtype=object).reshape(points, variables + 1)
    try:
        indices = table[:, 0].astype(int)
        if complex_data:
            values = np.array([[_complex(field) for field in row] for row in table[:, 1:]])
        else:
            values = table[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"unparsable value: {error}") from None
    if not np.array_equal(indices, np.arange(points)):
        raise RawFileError("point indices are out of sequence")
    return values.reshape(points, variables), end


def _complex(field):
    real, comma, imaginary = field.partition(",")
    if not comma:
        raise ValueError(f"{field!r} is not a complex pair")
    return complex(float(real), float(imaginary))


def write(path, names, columns, binary=True, types=None, title="thessa", plotname="Transient Analysis"):
    values = np.column_stack([np.asarray(column) for column in columns])
    complex_data = np.iscomplexobj(values)
    types = types or ["time" if name == "time" else "voltage" for name in names]

    lines = [
        f"Title: {title}",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(values)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]

    with open(path, "wb") as file:
        if binary:
            file.write(("\n".join(lines) + "\nBinary:\n").encode())
            data = values.astype(complex if complex_data else float)
            if complex_data:
                data = np.stack([data.real, data.imag], axis=-1)
            file.write(data.astype("<f8").tobytes())
            return

        file.write(("\n".join(lines) + "\nValues:\n").encode())
        for index, row in enumerate(values):
            if complex_data:
                fields = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
            else:
                fields = [f"{value:.15e}" for value in row]
            file.write((f" {index}\t" + "\n\t".join(fields) + "\n\n").encode())
