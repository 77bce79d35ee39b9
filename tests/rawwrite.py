import numpy as np


def write_raw(path, columns, binary=True):
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [
        "Title: walkphase test case",
        "Date: Thu Jan  1 00:00:00 1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {values.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        unit = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{unit}")
    if binary:
        lines.append("Binary:")
        body = values.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point, row in enumerate(values):
            rows.append(f" {point}\t" + "\n\t".join(f"{value:.15e}" for value in row))
        body = ("\n".join(rows) + "\n").encode()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode() + body)
