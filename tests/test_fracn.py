"""fracn in Icarus and in ngspice"""

import re
import resource
import subprocess
import time

import numpy as np
import pytest

from pll import cosim, spice

ROOT = cosim.ROOT
VDD = 1.8
N, F, GAIN = 10, 0x3333, 80.3
FIRST_EDGE, PERIOD, EDGES = 20e-9, 10e-9, 30


def test_testbench(tmp_path):
    image = tmp_path / "fracn_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "fracn_tb", "-o", str(image),
               str(ROOT / "tests/cases/fracn_tb.sv"), str(ROOT / "rtl/fracn.sv")]
    print("compiling the testbench:", " ".join(command))
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr

    print("running the testbench")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(done.stdout)
    counts = dict(re.findall(r"(?m)^(checks|errors) = (\d+)$", done.stdout))
    assert done.returncode == 0, done.stderr
    assert set(counts) == {"checks", "errors"}, "the testbench did not finish"
    assert int(counts["checks"]) > 35000
    assert int(counts["errors"]) == 0

    # the first run must follow the Python reference edge by edge
    edges = [tuple(map(int, found)) for found in re.findall(r"(?m)^edge (\d+) p (\d+) code (\d+)$", done.stdout)]
    assert [k for k, _, _ in edges] == list(range(1, 203))
    expected = cosim.sequence(N, F, cosim.gain_word(GAIN), len(edges))
    assert [(p, code) for _, p, code in edges] == expected


def test_sequence_known_answer():
    # After edge k, p and code both carry step k + 2. Steps 1 to 5 hold residue 0 and no carry.

    # f = 1/2 at g = 64: steps 6, 7, 8 are residue 1/2, residue 0 with a carry, residue 1/2
    assert cosim.sequence(10, 0x8000, 64 << 10, 8) == [
        (2, 0), (2, 0), (2, 0), (2, 32), (3, 0), (2, 32), (3, 0), (2, 32)]

    # f = 1/4 at g = 3 asks for 0.75, 1.5, 2.25, 0 from step 6, and the error feedback keeps the sum
    assert cosim.sequence(8, 0x4000, 3 << 10, 10) == [
        (0, 0), (0, 0), (0, 0), (0, 1), (0, 1), (0, 3), (1, 0), (0, 0), (0, 2), (0, 2)]

    # f = 3/4 at g = 100: the step without a carry has residue 3/4, and its code leaves on the edge of its p
    steps = cosim.sequence(11, 0xC000, 100 << 10, 40)
    no_carry = [k for k, (p, _) in enumerate(steps) if p == 3 and k > 3]
    assert len(no_carry) == 9
    assert all(steps[k][1] == 75 for k in no_carry)
    assert all(steps[k - 1][1] != 75 for k in no_carry)

    # the gain above 127.0 is clamped, so r near 1 never wraps
    codes = [code for _, code in cosim.sequence(8, 0xFFFF, 131051, 300)]
    assert codes[:3] == [0, 0, 0] and min(codes[3:]) >= 125 and max(codes) == 127


def fb_deviation(steps, n, f, gain, late=0):
    """fb edge times, in VCO periods, less the ideal N + F/65536 a cycle, from a (p, code) sequence.

    The modulus register takes p at the out edge that starts the count of p's step, and the
    DTC delays that count's end by code / gain periods. late moves p by whole steps.
    """
    moduli = [8 + p for p, _ in steps]
    if late:
        moduli = moduli[:1] * late + moduli[:-late]
    codes = np.array([code for _, code in steps])
    edges = np.cumsum(moduli) + codes / gain
    return edges - np.arange(1, len(steps) + 1) * (n + f / 65536)


@pytest.mark.parametrize("n, f", [(10, 0x3333), (11, 0xC000), (8, 0x0800), (9, 0x8000)])
def test_carry_and_code_cancel(n, f):
    # p and code of the same step go to the same count, so the fb edges sit on a straight line
    # to within the code's rounding, and p one step late leaves a whole VCO period
    word = cosim.gain_word(GAIN)
    steps = cosim.sequence(n, f, word, 400)[10:]
    aligned = fb_deviation(steps, n, f, word / 1024)
    spread = aligned.max() - aligned.min()
    print(f"N {n}, F {f:#06x}: fb spread {spread * GAIN:.2f} LSB with p and code aligned")
    assert spread < 2 / GAIN

    late = fb_deviation(steps, n, f, word / 1024, late=1)
    print(f"N {n}, F {f:#06x}: fb spread {late.max() - late.min():.3f} VCO periods with p one step late")
    assert late.max() - late.min() > 0.9


def test_harness_lines(tmp_path):
    lines = cosim.harness(tmp_path, N, F, GAIN)
    model = [line for line in lines if line.startswith(".model fracn_logic")]
    assert len(model) == 1
    found = re.match(r'\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*"(/[^"]+)"', model[0])
    assert found and (tmp_path / found[1]).is_file()
    assert "delay=" in model[0]
    assert any("adc_bridge" in line and "rise_delay" in line and "fall_delay" in line for line in lines)
    assert any("dac_bridge" in line and "t_rise" in line and "t_fall" in line for line in lines)

    with pytest.raises(cosim.CosimError):
        cosim.harness(tmp_path, 7, F, GAIN)
    with pytest.raises(cosim.CosimError):
        cosim.harness(tmp_path, N, F, 128.5)
    with pytest.raises(cosim.CosimError):
        cosim.harness(tmp_path / "Upper", N, F, GAIN)
    relative = cosim.harness(tmp_path / "Upper", N, F, GAIN, relative=True)
    assert any('sim_args=["./fracn_' in line for line in relative)


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fracn_cosim")
    stop = FIRST_EDGE + EDGES * PERIOD
    outputs = ["p0", "p1", "p2"] + [f"c{bit}" for bit in range(7)]
    deck = "\n".join([
        "fracn d_cosim check",
        f".param vdd={VDD}",
        "vdd vdd 0 {vdd}",
        f"vfb fb 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
        "vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})",
        "vsign sign 0 0",
        *cosim.harness(folder, N, F, GAIN),
        *(f"cl_{net} {net} 0 2f" for net in outputs),
        ".options method=trap",
        ".control",
        f"tran 5p {stop + 5e-9}",
        "wrdata fracn.txt v(fb) " + " ".join(f"v({net})" for net in outputs),
        ".endc",
        ".end",
    ]) + "\n"

    print(f"running ngspice in {folder}")
    start, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, "fracn_cosim")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {time.time() - start:.1f} s, {used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime:.1f} s CPU")
    times, columns = spice.read_columns(folder / "fracn.txt")
    assert len(columns) == 1 + len(outputs)
    return times, columns[0], dict(zip(outputs, columns[1:]))


def bits(times, nets, names, at):
    value = 0
    for weight, name in enumerate(names):
        level = np.interp(at, times, nets[name])
        assert min(level, VDD - level) < 0.1 * VDD, f"{name} at {level:.2f} V at {at * 1e9:.1f} ns"
        value += (level > VDD / 2) << weight
    return value


def read_back(waveforms):
    times, _, nets = waveforms
    words = []
    for k in range(EDGES):
        at = FIRST_EDGE + k * PERIOD + 8e-9
        words.append((bits(times, nets, ["p0", "p1", "p2"], at), bits(times, nets, [f"c{b}" for b in range(7)], at)))
    return words


def mismatches(measured, expected):
    return sum(a != b for a, b in zip(measured, expected, strict=True))


def test_cosim_matches_reference(waveforms):
    times, _, nets = waveforms
    before = bits(times, nets, ["p0", "p1", "p2"], FIRST_EDGE - 2e-9), bits(times, nets, [f"c{b}" for b in range(7)], FIRST_EDGE - 2e-9)
    assert before == (N - 8, 0)

    measured = read_back(waveforms)
    expected = cosim.sequence(N, F, cosim.gain_word(GAIN), EDGES)
    print("edge  p  code  (expected)")
    for k, (got, want) in enumerate(zip(measured, expected)):
        print(f"{k + 1:4d}  {got[0]}  {got[1]:4d}  ({want[0]}, {want[1]})")
    assert mismatches(measured, expected) == 0

    # a code one cycle late must be seen
    late = [(p, expected[k - 1][1] if k else 0) for k, (p, _) in enumerate(expected)]
    assert mismatches(measured, late) > EDGES // 2


def test_cosim_output_timing(waveforms):
    times, fb, nets = waveforms
    rising = times[1:][(fb[:-1] < VDD / 2) & (fb[1:] >= VDD / 2)]
    assert len(rising) == EDGES + 1

    lags = []
    for name, wave in nets.items():
        above = wave >= VDD / 2
        for at in times[1:][above[1:] != above[:-1]]:
            if at > FIRST_EDGE - 1e-9:
                lags.append(at - rising[rising <= at].max())
    print(f"{len(lags)} output edges, lag {min(lags) * 1e12:.0f} to {max(lags) * 1e12:.0f} ps after fb")
    assert len(lags) > 50
    assert 50e-12 < min(lags) and max(lags) < 500e-12
