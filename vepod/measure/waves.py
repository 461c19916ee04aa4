"""Read waveforms that ngspice's `wrdata` wrote.

`wrdata FILE v1 v2 ...` writes one row a time point. By default each vector gets its own pair of
columns, scale then value:  time v1 time v2 ...  With `set wr_singlescale` the scale is written
once:  time v1 v2 ...  With `set wr_vecnames` the first line holds the column names, as
ngspice prints them (for example `time v(vref) time v(vddq)`).

Only real vectors are read (a complex vector, as from an AC run, writes three columns and is
refused as a wrong column count).
"""
from __future__ import annotations

import math
import pathlib
from typing import Sequence

import numpy as np

SCALE = "time"


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(ncols: int, nnames: int, where: str) -> str:
    """'paired' or 'single', from the column count; fail if neither fits."""
    if ncols == 2 * nnames:
        return "paired"
    if ncols == nnames + 1:
        return "single"
    raise ValueError(f"{where}: {ncols} columns fit neither {nnames} (time, value) pairs "
                     f"({2 * nnames}) nor one time column and {nnames} values ({nnames + 1})")


def read_wrdata(path: str | pathlib.Path, names: Sequence[str]) -> dict[str, np.ndarray]:
    """Vectors of an ngspice `wrdata` file, as {"time": t, name: values, ...}.

    names: without a header line, the vectors in the order they were written (all of them);
    with a header line (`set wr_vecnames`), the vectors wanted, each of which must be in it.
    The time axis may not go backwards (equal successive times, as at a breakpoint, are kept);
    in paired files every pair's time column must equal the first.
    Raises ValueError on a missing or empty file, a short, long or non-numeric row, a column count
    that does not fit the names, a non-finite number, a time axis that goes backwards, or a name
    that is not in the header.
    """
    path = pathlib.Path(path)
    names = list(names)
    if not names:
        raise ValueError("read_wrdata: no vector names given")
    if len(set(names)) != len(names):
        raise ValueError(f"read_wrdata: a name is repeated in {names}")
    if not path.is_file():
        raise ValueError(f"read_wrdata: no such file {path}")
    lines = [(n, l.split()) for n, l in enumerate(path.read_text().splitlines(), 1)]
    lines = [(n, toks) for n, toks in lines if toks]
    if not lines:
        raise ValueError(f"read_wrdata: {path} is empty")

    header = None
    first_n, first = lines[0]
    if not all(_is_number(tok) for tok in first):
        header, lines = first, lines[1:]
    if not lines:
        raise ValueError(f"read_wrdata: {path} holds a header and no data rows")

    ncols = len(lines[0][1])
    rows = np.empty((len(lines), ncols))
    for r, (n, toks) in enumerate(lines):
        if len(toks) != ncols:
            raise ValueError(f"read_wrdata: {path} line {n} has {len(toks)} columns, "
                             f"the first data row {ncols}")
        try:
            rows[r] = [float(tok) for tok in toks]
        except ValueError:
            raise ValueError(f"read_wrdata: {path} line {n} is not numeric: {' '.join(toks)!r}") \
                from None
        if not all(math.isfinite(x) for x in rows[r]):
            raise ValueError(f"read_wrdata: {path} line {n} holds a non-finite number")

    if header is not None:
        if len(header) != ncols:
            raise ValueError(f"read_wrdata: {path} header names {len(header)} columns, "
                             f"the data has {ncols}")
        if ncols % 2 == 0 and all(h == SCALE for h in header[0::2]):
            layout, file_names = "paired", header[1::2]
        elif header[0] == SCALE:
            layout, file_names = "single", header[1:]
        else:
            raise ValueError(f"read_wrdata: {path} header does not start with {SCALE!r}: "
                             f"{' '.join(header)!r}")
        missing = [nm for nm in names if nm not in file_names]
        if missing:
            raise ValueError(f"read_wrdata: {path} has no vector {missing} "
                             f"(it holds {file_names})")
    else:
        layout = _layout(ncols, len(names), f"read_wrdata: {path}")
        file_names = names

    if layout == "paired":
        t = rows[:, 0]
        for k in range(2, ncols, 2):
            if not np.array_equal(rows[:, k], t):
                raise ValueError(f"read_wrdata: {path} column {k + 1} is a time axis that "
                                 f"differs from the first")
        columns = {nm: rows[:, 2 * k + 1] for k, nm in enumerate(file_names)}
    else:
        t = rows[:, 0]
        columns = {nm: rows[:, k + 1] for k, nm in enumerate(file_names)}

    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        k = back[0]
        raise ValueError(f"read_wrdata: {path} time goes backwards after data row {k + 1} "
                         f"({t[k]!r} then {t[k + 1]!r})")
    out = {SCALE: t.copy()}
    for nm in names:
        out[nm] = columns[nm].copy()
    return out
