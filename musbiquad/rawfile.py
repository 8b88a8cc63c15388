import numpy as np


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, variables, data):
        self.title = title
        self.name = name
        self.variables = variables
        self.data = data

    def __getitem__(self, key):
        key = key.lower()
        for index, name in enumerate(self.variables):
            if name.lower() == key:
                return self.data[:, index]
        raise KeyError(f"no vector '{key}' in plot '{self.name}'; it has {', '.join(self.variables)}")

    def __contains__(self, key):
        return key.lower() in (name.lower() for name in self.variables)


def _header_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError("raw file ends inside its header")
    return blob[position:end].decode("ascii", errors="strict"), end + 1


def _parse_plot(blob, position, path):
    fields = {}
    variables = []
    while True:
        try:
            line, position = _header_line(blob, position)
        except UnicodeDecodeError as error:
            raise RawFileError(f"{path}: header is not text ({error})") from None
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variables declared")
            for _ in range(count):
                line, position = _header_line(blob, position)
                parts = line.split()
                if len(parts) < 3:
                    raise RawFileError(f"{path}: unreadable variable line '{line}'")
                variables.append(parts[1])
            continue
        if key in ("binary", "values"):
            break
        if not key:
            raise RawFileError(f"{path}: unreadable header line '{line}'")
        fields[key] = value.strip()

    for needed in ("no. variables", "no. points", "flags", "plotname"):
        if needed not in fields:
            raise RawFileError(f"{path}: header has no '{needed}'")
    try:
        points = int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: bad point count '{fields['no. points']}'") from None
    complex_data = "complex" in fields["flags"].lower()
    width = len(variables)

    if key == "binary":
        item = 16 if complex_data else 8
        size = points * width * item
        if position + size > len(blob):
            raise RawFileError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
        raw = np.frombuffer(blob, dtype="<f8", count=points * width * (2 if complex_data else 1), offset=position)
        if complex_data:
            data = (raw[0::2] + 1j * raw[1::2]).reshape(points, width)
        else:
            data = raw.reshape(points, width).copy()
        position += size
    else:
        data = np.empty((points, width), dtype=complex if complex_data else float)
        for point in range(points):
            for column in range(width):
                line = ""
                while not line.strip():
                    try:
                        line, position = _header_line(blob, position)
                    except RawFileError:
                        raise RawFileError(f"{path}: truncated at point {point} of {points}") from None
                text = line.split()[-1]
                try:
                    if complex_data:
                        real, imaginary = text.split(",")
                        data[point, column] = complex(float(real), float(imaginary))
                    else:
                        data[point, column] = float(text)
                except ValueError:
                    raise RawFileError(f"{path}: unreadable value '{line}' at point {point}") from None
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return Plot(fields.get("title", ""), fields["plotname"], variables, data), position


def read(path):
    """Every plot in a raw file, in order."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")
    plots = []
    position = 0
    while position < len(blob):
        if blob[position:].strip() == b"":
            break
        plot, position = _parse_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot")
    return plots


def read_one(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} plots where one was expected")
    return plots[0]
