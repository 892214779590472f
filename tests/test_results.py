# Results table

import pytest

from pll import results

ROW_MAX = {"name": "jitter", "figure": "model.jitter_ps", "max": 12, "unit": "ps", "about": "jitter"}
ROW_MIN = {"name": "band_high_edge", "figure": "ring.f_highest_ghz", "min": 1.2, "unit": "GHz",
           "about": "fastest band"}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_values_by_row_and_corner(tmp_path):
    values = results.read_values(write_values(tmp_path / "v.csv", [
        "jitter,tt,7.6,ps,schematic", "jitter,ss_hot,5.9,ps,schematic"]))
    assert values[("jitter", "tt")] == [7.6]
    assert values[("jitter", "ss_hot")] == [5.9]


def test_worst_sample_either_order(tmp_path):
    for order in (["3.0", "9.0"], ["9.0", "3.0"]):
        values = results.read_values(write_values(tmp_path / "v.csv", [
            f"jitter,tt#{k},{v},ps,schematic" for k, v in enumerate(order)]))
        assert results.worst(ROW_MAX, values[("jitter", "tt")]) == 9.0
        assert results.worst(ROW_MIN, values[("jitter", "tt")]) == 3.0


def test_unmet_cells_marked():
    text = results.table([ROW_MAX, ROW_MIN], {("jitter", "tt"): [13.0], ("jitter", "ss_hot"): [11.0],
                                              ("band_high_edge", "tt"): [1.1]}, set())
    jitter = next(line for line in text.splitlines() if "(jitter)" in line)
    band = next(line for line in text.splitlines() if "(band_high_edge)" in line)
    assert "13.0 (unmet)" in jitter and "11.0 |" in jitter
    assert "1.10 (unmet)" in band
    assert "| – |" in jitter


def test_pending_rows_named(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("pll:spec:jitter   reason\nring_noise  own row\n")
    assert results.pending_rows(pending) == {"jitter"}
    assert "jitter, pending" in results.table([ROW_MAX], {}, {"jitter"})


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "absent.csv")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(write_values(tmp_path / "v.csv", ["jitter,tt,n/a,ps,schematic"]))
    (tmp_path / "w.csv").write_text("name,value\njitter,1\n")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "w.csv")


def test_markers_needed(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(results.ResultsError):
        results.rewrite(readme, "table")
    readme.write_text(f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n")
    results.rewrite(readme, "new")
    assert readme.read_text() == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"


def test_rst_table_rows():
    text = results.rst_table([ROW_MAX], {("jitter", "tt"): [7.6]}, set(), "caption")
    assert text.startswith(".. list-table:: caption")
    assert "   * - jitter (jitter)" in text
    assert "     - 7.60" in text
    assert text.count("     - –") == 4


def test_counts_whole():
    row = {"name": "logic_cases", "figure": "logic.cases", "min": 6, "unit": "cases", "about": "cases run"}
    line = results.table([row], {("logic_cases", "tt"): [25.0]}, set()).splitlines()[-1]
    assert "| at least 6 cases | 25 |" in line
