"""Divide-by-3 state sequence of one div23_cell"""

import numpy as np
import pytest

from pll import spice
from pll.benches.divider import crossings, kit_cells

# Table 1 of "Design of 1/3 and 1/5 frequency dividers using a proposed JK flip-flop
# in complementary pass-transistor logic", section 2.1: (QA QB) 00 -> 01 -> 10 -> 00
PUBLISHED = [(0, 0), (0, 1), (1, 0)]

PERIOD = 1e-9
EDGES = 30
SETTLE = 6


def follows(sampled, published):
    """True when the sampled states repeat the published cycle, from any starting state."""
    sampled = [tuple(s) for s in sampled]
    length = len(published)
    if len(sampled) < 2 * length:
        raise ValueError("too few states to compare")
    for start in range(length):
        if all(state == published[(start + k) % length] for k, state in enumerate(sampled)):
            return True
    return False


@pytest.fixture(scope="module")
def states(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divide_by_3")
    drivers = kit_cells(folder)
    deck = "\n".join([
        "* div23_cell in divide-by-3 mode",
        spice.kit_header("tt"),
        f'.include "{spice.ROOT / "circuits/divider.spice"}"',
        f'.include "{drivers}"',
        ".options method=trap",
        "vsupply vdd 0 {vdd}",
        f"vclock clock_src 0 pulse(0 {{vdd}} {PERIOD / 4:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})",
        "rclock clock_src clock_r 100",
        "xclock clock_r 0 0 vdd vdd fin sky130_fd_sc_hd__inv_4",
        "xp 0 0 0 vdd vdd p sky130_fd_sc_hd__inv_2",
        "xcell vdd 0 fin vdd 0 p fout modout modout_n div23_cell",
        "xload fout 0 0 vdd vdd fout_n sky130_fd_sc_hd__inv_2",
        "cload fout 0 5f",
        f".tran 10p {EDGES * PERIOD:.4e}",
        ".control", "run", "wrdata states.dat v(fin) v(xcell.qa) v(xcell.qb)", ".endc", ".end"]) + "\n"
    print("simulating div23_cell at tt, p = 1, modin = 1")
    spice.run(deck, folder, "divide_by_3")
    time, (fin, qa, qb) = spice.read_columns(folder / "states.dat")

    # sample both states just before every rising input edge
    vdd = spice.CORNERS["tt"]["vdd"]
    sampled = []
    for edge in crossings(time, fin, vdd / 2)[SETTLE:]:
        index = np.searchsorted(time, edge - 0.05 * PERIOD)
        sampled.append((int(qa[index] > vdd / 2), int(qb[index] > vdd / 2)))
    print("sampled (QA QB):", " ".join(f"{a}{b}" for a, b in sampled))
    return sampled


def test_published_sequence(states):
    assert follows(states, PUBLISHED)


def test_swapped_sequence_fails(states):
    swapped = [PUBLISHED[0], PUBLISHED[2], PUBLISHED[1]]
    assert not follows(states, swapped)


def test_divides_by_three(states):
    assert len(set(states)) == 3


def test_follows_needs_states():
    with pytest.raises(ValueError):
        follows([(0, 0)], PUBLISHED)
