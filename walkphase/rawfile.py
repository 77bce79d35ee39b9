import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        if not _:
            raise RawFileError(f"{path}: unreadable header line '{line}'")
        header[key.strip()] = value.strip()

    variables = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} variables listed, {variables} declared")
    if "complex" in header.get("Flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")

    if kind == "binary":
        expected = variables * points * 8
        body = data[position:]
        if len(body) != expected:
            raise RawFileError(f"{path}: {len(body)} data bytes, {expected} expected")
        values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    else:
        values = _ascii_values(data[position:].decode("latin-1"), variables, points, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header has no valid '{key}'") from error


def _ascii_values(text, variables, points, path):
    tokens = text.split()
    values = np.empty((points, variables))
    index = 0
    for point in range(points):
        if index >= len(tokens) or tokens[index] != str(point):
            raise RawFileError(f"{path}: point {point} missing or out of order")
        index += 1
        for variable in range(variables):
            if index >= len(tokens):
                raise RawFileError(f"{path}: data ends inside point {point}")
            try:
                values[point, variable] = float(tokens[index])
            except ValueError as error:
                raise RawFileError(f"{path}: unreadable value '{tokens[index]}'") from error
            index += 1
    if index != len(tokens):
        raise RawFileError(f"{path}: {len(tokens) - index} values after the last point")
    return values
