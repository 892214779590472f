"""Loop bench reference step"""

import dataclasses
import re

import numpy as np
import pytest

from model import step
from model.loop import ModelError
from pll import measure
from pll.benches import loop as bench

DESIGN = step.loop_from(kvco=298e6, icp=40.7e-6, r=14.0e3, c1=36.9e-12, c2=2.2e-12, n_eff=10.2, offset=-12e-12)
RESIDUE = np.array([18.0, -6.0, 11.0, -21.0, -2.0]) * 1e-12
T0 = 12.3456e-9


def corners(lines):
    """Rising-edge start times of the reference source's PWL."""
    words = re.sub(r"^vref ref_a 0 pwl\(|[+)]", " ", " ".join(lines)).split()
    times = np.array([float(x) for x in words[0::2]])
    levels = words[1::2]
    return np.array([t for t, level, following in zip(times, levels, levels[1:]) if level == "0" and following == "{vdd}"])


def record(loop, lock_offset=25e-12, phase=0, cycles=190):
    """Edges of a loop that follows the model exactly, with a five-edge residue and a lock offset."""
    step_at = bench.step_time(T0)
    grid = float(f"{T0:.4e}") + np.arange(cycles) * bench.T_REF
    after = grid >= step_at
    ref = grid + np.where(after, bench.STEP_S, 0.0)
    response = step.response(dataclasses.replace(loop, offset=0.0), -bench.STEP_S, int(after.sum()))
    fb = grid + lock_offset + np.roll(np.tile(RESIDUE, cycles // 5), phase)
    fb[after] += bench.STEP_S + response
    return ref, fb, step_at


def test_reference_steps_once_by_its_delay():
    print("the PWL reference keeps a 10 ns period and moves every edge from the step on by 1 ns")
    step_at = bench.step_time(T0)
    stop = step_at + bench.STEP_S + bench.STEP_RUN_S
    rises = corners(bench.reference_source(T0, stop, step_at))
    gaps = np.diff(rises)
    moved = int(np.argmax(gaps > 10.5e-9))
    assert rises[0] == pytest.approx(T0, abs=1e-12)
    assert rises[moved + 1] == pytest.approx(step_at + 1e-9)
    assert gaps[moved] == pytest.approx(11e-9)
    assert np.delete(gaps, moved) == pytest.approx(np.full(gaps.size - 1, 10e-9))
    assert bench.RUN_S <= step_at < bench.RUN_S + bench.T_REF
    assert "pulse(" in bench.reference_source(T0, stop)[0]


@pytest.mark.parametrize("phase", range(5))
def test_exact_model_with_a_residue_agrees(tmp_path, phase, capsys):
    print("a loop that follows the model, with a lock offset and a five-edge residue, reads under 2 %")
    ref, fb, step_at = record(DESIGN, phase=phase)
    locking, stepped = bench.split_at_step(ref, fb, step_at)
    figure = bench.step_compare(DESIGN, locking, stepped, tmp_path)
    printed = capsys.readouterr().out
    assert "transistor_step_undershoot_ps" in printed and "model_step_zero_crossing_ns" in printed
    assert figure < 2
    assert (tmp_path / "step_response.txt").is_file()
    assert measure.lock_error_ps(*locking) == pytest.approx(25 + 18, abs=0.01)


@pytest.mark.parametrize("factor", [1.2, 1 / 1.2])
def test_loop_gain_error_is_read(tmp_path, factor):
    print("a loop with another pump current than the model's reads over 15 %")
    ref, fb, step_at = record(dataclasses.replace(DESIGN, icp=DESIGN.icp * factor))
    figure = bench.step_compare(DESIGN, *bench.split_at_step(ref, fb, step_at), tmp_path)
    assert figure > 15


def test_missing_edge_fails(tmp_path):
    print("a step response with a reference cycle missing can't be aligned, and fails")
    ref, fb, step_at = record(DESIGN)
    keep = np.ones(fb.size, bool)
    keep[160] = False
    with pytest.raises((measure.MeasureError, ModelError)):
        bench.step_compare(DESIGN, *bench.split_at_step(ref, fb[keep], step_at), tmp_path)


def test_short_record_fails(tmp_path):
    print("a run that stops before the undershoot turns fails")
    ref, fb, step_at = record(DESIGN, cycles=160)
    with pytest.raises((measure.MeasureError, ModelError)):
        bench.step_compare(DESIGN, *bench.split_at_step(ref, fb, step_at), tmp_path)


def test_kept_loop_reads_back(tmp_path):
    bench.save_loop(DESIGN, tmp_path / "loop.json")
    assert bench.load_loop(tmp_path / "loop.json") == DESIGN
    (tmp_path / "bad.json").write_text('{"kvco": 1}')
    with pytest.raises(ModelError):
        bench.load_loop(tmp_path / "bad.json")
