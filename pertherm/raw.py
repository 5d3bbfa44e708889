# ------------------------------------------------------------------------------------------
# raw.py   ngspice raw file reader
# ------------------------------------------------------------------------------------------
"""Read an ngspice raw file (binary or ASCII, real data) into named numpy arrays.

Only what the benches write: one real transient plot. Anything else is an error, never a guess.
"""
from __future__ import annotations

import numpy as np


class RawError(ValueError):
    """The file is not a raw file that this reader understands."""


def read_raw(path: str) -> dict[str, np.ndarray]:
    """Return {vector name (lower case): values} of the first plot in an ngspice raw file."""
    with open(path, "rb") as fh:
        data = fh.read()
    header: dict[str, str] = {}
    names: list[str] = []
    pos = 0
    in_vars = False
    nvars = None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[pos:end].decode("ascii", "replace").rstrip("\r")
        pos = end + 1
        if line in ("Binary:", "Values:"):
            kind = line[:-1]
            break
        if in_vars and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        if ":" not in line:
            raise RawError(f"{path}: unparsed header line {line!r}")
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
        in_vars = key.strip() == "Variables"
    try:
        nvars = int(header["No. Variables"])
        npoints = int(header["No. Points"])
    except (KeyError, ValueError) as exc:
        raise RawError(f"{path}: no variable or point count") from exc
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    if len(names) != nvars or nvars < 2:
        raise RawError(f"{path}: {len(names)} variable names for {nvars} variables")
    if kind == "Binary":
        need = nvars * npoints * 8
        block = data[pos:pos + need]
        if len(block) != need:
            raise RawError(f"{path}: {len(block)} data bytes, {need} expected")
        values = np.frombuffer(block, dtype="<f8").reshape(npoints, nvars)
    else:
        tokens = data[pos:].decode("ascii", "replace").split()
        # each point: index, then nvars values
        if len(tokens) != npoints * (nvars + 1):
            raise RawError(f"{path}: {len(tokens)} ASCII values, {npoints * (nvars + 1)} expected")
        arr = np.array(tokens, dtype=object).reshape(npoints, nvars + 1)[:, 1:]
        try:
            values = arr.astype(float)
        except ValueError as exc:
            raise RawError(f"{path}: unparsed ASCII value") from exc
    if npoints < 2 or not np.all(np.diff(values[:, 0]) >= 0):
        raise RawError(f"{path}: time does not rise")
    return {name: values[:, i].copy() for i, name in enumerate(names)}
