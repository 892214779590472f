"""Kit standard cells for decks"""

import re

from pll.spice import kit_path

LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*")


def used(text):
    """Kit cell names that a netlist instantiates."""
    return sorted(set(re.findall(r"(?im)\b(sky130_fd_sc_hd__\w+)\s*(?:\$.*)?$", text)))


def defined(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def library():
    """The kit's standard-cell SPICE library."""
    return kit_path(LIBRARY)


def extract(names, path=None):
    """The kit's subcircuits of the given cells, as one text; an unknown cell raises."""
    path = library() if path is None else path
    found = {match[1].lower(): match[0] for match in SUBCKT.finditer(path.read_text())}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise KeyError(f"not kit cells: {', '.join(missing)}")
    return "\n".join(found[name.lower()] for name in names) + "\n"


def missing_cells(netlists):
    """Kit cells that the given netlists use but none of them defines."""
    text = "\n".join(netlists)
    return [name for name in used(text) if name.lower() not in defined(text)]
