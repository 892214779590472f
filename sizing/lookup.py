"""Sizing table lookup"""

import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent.parent / "build" / "sizing"
COLUMNS = ("vgs", "id_w", "gm_id", "vdsat", "vth", "gds_w", "gm_gds", "cgg_w", "ft")


class TableError(LookupError):
    pass


@lru_cache(maxsize=None)
def _read(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing; build the tables with `python3 -m sizing.tables`")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def _number(row, key, path):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{path}: bad or missing {key!r} in {row}") from None


def _curve(device, l, corner, vds, folder):
    """Rows of one device, length, corner and drain bias, on the strong side of the gm/ID peak."""
    path = Path(folder) / "gmid.csv"
    rows = [r for r in _read(str(path)) if r["corner"] == corner and r["device"] == device
            and abs(_number(r, "l", path) - l) < 1e-9 and abs(_number(r, "vds", path) - vds) < 1e-9]
    if len(rows) < 3:
        raise TableError(f"no curve for {device} l={l} vds={vds} at {corner} in {path}")
    table = np.array([[_number(r, c, path) for c in COLUMNS] for r in rows])
    table = table[np.argsort(table[:, 0])]

    # Keep the side above the peak, where gm/ID falls as VGS rises
    peak = int(np.argmax(table[:, COLUMNS.index("gm_id")]))
    return table[peak:]


def _at_gm_id(table, gm_id):
    column = table[:, COLUMNS.index("gm_id")]
    if not column[-1] <= gm_id <= column[0]:
        raise TableError(f"gm/ID {gm_id} lies outside {column[-1]:.2f} to {column[0]:.2f}")
    return {name: float(np.interp(gm_id, column[::-1], table[::-1, k])) for k, name in enumerate(COLUMNS)}


def _vds_list(device, corner, folder):
    path = Path(folder) / "gmid.csv"
    return sorted({_number(r, "vds", path) for r in _read(str(path))
                   if r["corner"] == corner and r["device"] == device})


def point(device, l, corner, gm_id, vds=0.6, folder=FOLDER):
    """Every table column at a gm/ID, interpolated linearly in VDS between the swept values."""
    grid = _vds_list(device, corner, folder)
    if not grid:
        raise TableError(f"no {device} rows at {corner}")
    if not grid[0] <= vds <= grid[-1]:
        raise TableError(f"vds {vds} lies outside {grid[0]} to {grid[-1]}")
    upper = next(v for v in grid if v >= vds)
    lower = max(v for v in grid if v <= vds)
    high = _at_gm_id(_curve(device, l, corner, upper, folder), gm_id)
    if upper == lower:
        return high
    low = _at_gm_id(_curve(device, l, corner, lower, folder), gm_id)
    share = (vds - lower) / (upper - lower)
    return {k: low[k] + share * (high[k] - low[k]) for k in COLUMNS}


def width(current, gm_id, l, corner, device="nfet_01v8", vds=0.6, folder=FOLDER):
    """Width in um that carries current (A) at the given gm/ID."""
    if current <= 0:
        raise ValueError("current must be positive")
    return current * 1e6 / point(device, l, corner, gm_id, vds, folder)["id_w"]


def fo4(corner, cell="inv_1", folder=FOLDER):
    """Mean FO4 delay of a kit inverter in ps."""
    path = Path(folder) / "fo4.csv"
    for row in _read(str(path)):
        if row["corner"] == corner and row["cell"] == cell:
            return _number(row, "tpd_ps", path)
    raise TableError(f"no FO4 row for {cell} at {corner}")


def starved_delay(corner, current, load, folder=FOLDER):
    """Mean delay in ps of the starved inverter, interpolated in log current and log load."""
    path = Path(folder) / "starved.csv"
    rows = [r for r in _read(str(path)) if r["corner"] == corner]
    if not rows:
        raise TableError(f"no starved rows at {corner}")
    currents = sorted({_number(r, "current_ua", path) for r in rows})
    loads = sorted({_number(r, "load_ff", path) for r in rows})
    grid = np.full((len(currents), len(loads)), np.nan)
    for r in rows:
        grid[currents.index(_number(r, "current_ua", path)), loads.index(_number(r, "load_ff", path))] = \
            _number(r, "tpd_ps", path)
    if np.isnan(grid).any():
        raise TableError(f"{path}: the starved grid at {corner} has holes")

    current_ua, load_ff = current * 1e6, load * 1e15
    if not (currents[0] <= current_ua <= currents[-1] and loads[0] <= load_ff <= loads[-1]):
        raise TableError(f"{current_ua:g} uA, {load_ff:g} fF lies outside the starved grid")

    # Interpolate along load first, then along current
    logs = np.log(grid)
    across = [np.interp(np.log(load_ff), np.log(loads), logs[k]) for k in range(len(currents))]
    return float(np.exp(np.interp(np.log(current_ua), np.log(currents), across)))
