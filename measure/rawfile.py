import math
import re

import numpy as np


def read_raw(path):
    """Return (plotname, names, values) with values an array of shape
    (points, variables). Raises ValueError on a binary or complex file, a
    count that does not match the data, or a value that is not a finite
    number."""
    with open(path, errors="replace") as fh:
        lines = fh.read().split("\n")
    head = {}
    k = 0
    while k < len(lines) and lines[k] != "Variables:":
        if lines[k].startswith("Binary:"):
            raise ValueError(f"{path}: a binary raw file (set filetype=ascii before write)")
        key, _, value = lines[k].partition(":")
        head[key.strip()] = value.strip()
        k += 1
    if k == len(lines):
        raise ValueError(f"{path}: no 'Variables:' line")
    if "complex" in head.get("Flags", ""):
        raise ValueError(f"{path}: a complex plot; only real plots are read")
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    names = []
    for line in lines[k + 1:k + 1 + nvar]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: variable line {len(names)} unreadable: {line!r}")
        names.append(words[1])
    k += 1 + nvar
    if k >= len(lines) or lines[k] != "Values:":
        raise ValueError(f"{path}: no 'Values:' line after the {nvar} variables")
    tokens = [t for line in lines[k + 1:] for t in line.split()]
    if len(tokens) != npts * (nvar + 1):
        raise ValueError(f"{path}: {len(tokens)} numbers, not {npts} points of {nvar} variables and an index")
    values = np.empty((npts, nvar))
    for p in range(npts):
        row = tokens[p * (nvar + 1):(p + 1) * (nvar + 1)]
        if row[0] != str(p):
            raise ValueError(f"{path}: point {p} is numbered {row[0]}")
        try:
            values[p] = [float(t) for t in row[1:]]
        except ValueError:
            raise ValueError(f"{path}: point {p} holds a field that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value that is not finite")
    return head.get("Plotname", ""), names, values


def nodesets(names, row):
    """.nodeset lines for every circuit node among names (v(...) without a
    device's internal '#' node), at the values of one point."""
    out = []
    for name, value in zip(names, row):
        m = re.fullmatch(r"v\((.+)\)", name)
        if not m or "#" in m.group(1) or not math.isfinite(value):
            continue
        out.append(f".nodeset v({m.group(1)})={value:.9g}")
    return out
