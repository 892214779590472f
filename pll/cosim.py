"""Control logic in the transistor loop"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/cosim/fracn_loop.sv", ROOT / "rtl/fracn.sv"]
TOP = "fracn_loop"

GAIN_BITS = 10
GAIN_CAP = 127 << GAIN_BITS
ERROR_BITS = 12
PRODUCT_SHIFT = 16 + GAIN_BITS - ERROR_BITS


class CosimError(RuntimeError):
    pass


def gain_word(gain):
    """The 7.10 gain word nearest a gain in codes per unit residue."""
    word = round(gain * (1 << GAIN_BITS))
    if not 0 <= word < 1 << 17:
        raise CosimError(f"gain {gain} does not fit the 7.10 word")
    return word


def check_setting(n, f, word):
    if not 8 <= n <= 15 or not 0 <= f < 1 << 16 or not 0 <= word < 1 << 17:
        raise CosimError(f"setting out of range: n={n} f={f} gain word={word}")
    if n + (f != 0) > 15:
        raise CosimError(f"n={n} with f={f} needs a modulus above 15")


def compile_loop(folder, n, f, word):
    """Compile the wrapper for one setting into folder and return the .vvp file."""
    check_setting(n, f, word)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"fracn_n{n}_f{f:04x}_g{word:05x}.vvp"


    command = ["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.N={n}", f"-P{TOP}.F={f}", f"-P{TOP}.GAIN={word}",
               "-o", str(target), *map(str, SOURCES)]
    print(f"cosim: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip() or not target.exists():
        raise CosimError(f"iverilog failed for {target.name}: {(done.stderr or done.stdout).strip()}")
    return target


def harness(folder, n, f, gain, name="fracn", delay="100p", edge="50p", relative=False):
    """SPICE lines that put fracn between nets fb, rst_n, sign and nets p0..p2, c0..c6.

    The logic reads fb through an adc_bridge, which moves an edge by up to one time step,
    so fb must reach nothing else through this path. The outputs come from dac_bridges
    with rail-to-rail edges and want kit inverter drivers after them. Hold rst_n low at
    the start, since the registers are X until the reset is seen.
    """
    word = gain_word(gain)
    vvp = compile_loop(folder, n, f, word)

    # ngspice lowers the case of sim_args, so a path with capitals is never found
    if relative:
        vvp = f"./{vvp.name}"
    if str(vvp) != str(vvp).lower():
        raise CosimError(f"{vvp} has capital letters, which ngspice will lower; run ngspice in its folder with relative=True")
    inputs = ["fb", "rst_n", "sign"]
    outputs = ["p2", "p1", "p0"] + [f"c{bit}" for bit in range(6, -1, -1)]
    digital_in = " ".join(f"{name}_{net}_d" for net in inputs)
    digital_out = " ".join(f"{name}_{net}_d" for net in outputs)
    return [
        f"* {name}: n={n} f={f} gain word={word} ({word / (1 << GAIN_BITS):.4f})",
        f"a{name}_in [{' '.join(inputs)}] [{digital_in}] {name}_adc",
        f"a{name} [{digital_in}] [{digital_out}] {name}_logic",
        f"a{name}_out [{digital_out}] [{' '.join(outputs)}] {name}_dac",
        f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay}',
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={edge} t_fall={edge}",
    ]


CTRL_SOURCES = [ROOT / "benches/cosim/pll_ctrl_loop.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
CTRL_TOP = "pll_ctrl_loop"
CTRL_INPUTS = ["ref", "fb", "rst_n", "sign"]
CTRL_OUTPUTS = ["b3", "b2", "b1", "b0", "hold", "hsel", "p2", "p1", "p0", *[f"c{bit}" for bit in range(6, -1, -1)],
                "s3", "s2", "s1", "s0", *[f"t{bit}" for bit in range(5, -1, -1)], "locked", "cal_fail"]


def compile_ctrl(folder, preset):
    """Compile pll_ctrl with its loop wrapper for one preset into folder and return the .vvp file."""
    n, f, word = preset["n"], preset["f"], preset["gain_word"]
    check_setting(n, f, word)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"pll_ctrl_n{n}_f{f:04x}_g{word:05x}_b{preset['band']}.vvp"
    values = {"N": n, "F": f, "BAND": preset["band"], "GAIN": word, "BBPD_TRIM": preset["bbpd_trim"],
              "SPAN_TRIM": preset["s_trim"]}
    command = ["iverilog", "-g2012", "-s", CTRL_TOP, *[f"-P{CTRL_TOP}.{key}={value}" for key, value in values.items()],
               "-o", str(target), *map(str, CTRL_SOURCES)]
    print(f"cosim: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip() or not target.exists():
        raise CosimError(f"iverilog failed for {target.name}: {(done.stderr or done.stdout).strip()}")
    return target


def ctrl_harness(folder, preset, name="ctrl", delay="100p", edge="50p"):
    """SPICE lines that put pll_ctrl between nets ref, fb, rst_n, sign and the analog controls.

    The deck runs ngspice in folder, since ngspice lowers the case of the sim_args path. Hold rst_n
    low for the first nanosecond; the wrapper then writes the preset registers on a clock of its own
    and starts pll_ctrl in run, holding the analog controls at the preset meanwhile.
    """
    vvp = compile_ctrl(folder, preset)
    digital_in = " ".join(f"{name}_{net}_d" for net in CTRL_INPUTS)
    digital_out = " ".join(f"{name}_{net}_d" for net in CTRL_OUTPUTS)
    return [
        f"* {name}: pll_ctrl preset {preset}",
        f"a{name}_in [{' '.join(CTRL_INPUTS)}] [{digital_in}] {name}_adc",
        f"a{name} [{digital_in}] [{digital_out}] {name}_logic",
        f"a{name}_out [{digital_out}] [{' '.join(CTRL_OUTPUTS)}] {name}_dac",
        f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["./{vvp.name}"] delay={delay}',
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={edge} t_fall={edge}",
    ]


STEPS_AHEAD = 5


def sequence(n, f, word, edges):
    """(p, code) after each of the first rising fb edges that follow reset.

    After edge k, p is the modulus that the modulus register takes at the next out edge
    for the count that ends at edge k + 2, and code is the one the DTC register takes at
    edge k + 1 to delay edge k + 2. The first STEPS_AHEAD steps have residue 0 and no carry.
    """
    check_setting(n, f, word)
    gain = min(word, GAIN_CAP)

    # residue and carry of steps 1, 2, ...
    residues, carries, acc = [], [], 0
    for step in range(1, edges + 3):
        carry = 0
        if step > STEPS_AHEAD:
            total = acc + f
            carry, acc = total >> 16, total & 0xFFFF
        residues.append(acc)
        carries.append(carry)

    # round the product to ERROR_BITS fractional bits, then round half up with the previous error fed back
    codes, error = [], 0
    for residue in residues:
        level = ((gain * residue + (1 << (PRODUCT_SHIFT - 1))) >> PRODUCT_SHIFT) + error
        code = (level + (1 << (ERROR_BITS - 1))) >> ERROR_BITS
        error = level - (code << ERROR_BITS)
        codes.append(min(code, 127))

    return [(n + carries[k + 1] - 8, codes[k + 1]) for k in range(1, edges + 1)]
