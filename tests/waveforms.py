import numpy as np


def write_wrdata(path, columns):
    """Writes columns as ngspice's wrdata does with wr_singlescale and wr_vecnames set."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, data, fmt="% .8e", delimiter=" ")
