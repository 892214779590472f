"""Behavioural loop run"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pll import measure, spice

DECK = spice.ROOT / "benches/loop_behavioural.sp"
LOCK_PS = 50.0
CODES = 128
STATES = 512


def parameter(text, name):
    """Value of one plain-number .param of the deck."""
    match = re.search(rf"^\.param\b.*?\b{re.escape(name)}=([-+0-9.eE]+)(\s|$)", text, re.M | re.I)
    if not match:
        raise spice.SimulationError(f"the deck has no numeric .param {name}")
    return float(match[1])


def divider_table(modulus):
    """Counter of modulus or modulus + 1, high for the first half of the count."""
    lines = []
    for state in range(modulus + 1):
        level = "1s" if state < modulus // 2 else "0s"
        if state == modulus - 1:
            lines += [f"{state} {level} 0 -> 0", f"{state} {level} 1 -> {modulus}"]
        else:
            following = 0 if state == modulus else state + 1
            lines += [f"{state} {level} 0 -> {following}", f"{state} {level} 1 -> {following}"]
    return "\n".join(lines) + "\n"


def accumulator_table(fraction, states=STATES):
    """First-order accumulator as a sequence of states: carry, then the 7-bit DTC code, LSB first."""
    lines = []
    value = 0
    for state in range(states):
        carry = 0
        if state:
            value += fraction
            carry, value = divmod(value, 65536)
        code = min(round(value * CODES / 65536), CODES - 1)
        bits = " ".join(f"{(code >> k) & 1}s" for k in range(7))
        following = min(state + 1, states - 1)
        lines.append(f"{state} {carry}s {bits} -> {following}")
    return "\n".join(lines) + "\n"


def deck_text(overrides):
    """The deck with some of its .param values replaced."""
    text = DECK.read_text()
    for name, value in overrides.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}=)(\S+)", re.M | re.I)
        text, count = pattern.subn(lambda match: match[1] + value, text)
        if count != 1:
            raise spice.SimulationError(f"the deck has no single .param {name}")
    return text


def settle_time(ref_times, errors, limit=LOCK_PS):
    """First ref edge after which every |error| stays within the limit, in s."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return float(ref_times[0])
    if outside[-1] == errors.size - 1:
        raise measure.MeasureError(f"phase error is still above {limit:g} ps at the end of the run")
    return float(ref_times[outside[-1] + 1])


def main(arguments):
    overrides = {}
    for argument in arguments:
        name, equals, value = argument.partition("=")
        if not equals or not name or not value:
            raise spice.SimulationError(f"expected name=value, not {argument!r}")
        overrides[name] = value
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/loopbeh"))
    print(f"loop_behavioural: running {DECK.name} in {folder}", file=sys.stderr)
    for name, value in overrides.items():
        print(f"loop_behavioural: {name} = {value}", file=sys.stderr)

    # write the counter and accumulator tables
    text = deck_text(overrides)
    modulus, fraction = int(parameter(text, "ndiv")), int(parameter(text, "fword"))
    if not 8 <= modulus <= 15 or not 0 <= fraction < 65536:
        raise spice.SimulationError(f"N = {modulus} and F = {fraction} are outside the divider's range")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_behavioural_divider.txt").write_text(divider_table(modulus))
    (folder / "loop_behavioural_accumulator.txt").write_text(accumulator_table(fraction))
    print(f"loop_behavioural: N = {modulus}, F = 0x{fraction:04x}", file=sys.stderr)

    # run the deck and time it
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, "loop_behavioural")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # pair the edges
    listing = (folder / "loop_behavioural_edges.txt").read_text()
    ref = measure.event_edges(listing, "ref")
    fb = measure.event_edges(listing, "fb")
    ref_times, errors = measure.phase_errors(ref, fb)
    print(f"loop_behavioural: {ref.size} ref and {fb.size} fb edges, {errors.size} pairs", file=sys.stderr)
    if fb.size > STATES - 8:
        raise measure.MeasureError(f"{fb.size} fb edges ran past the {STATES}-state accumulator table")
    for k in range(0, errors.size, 20):
        print(f"loop_behavioural: {ref_times[k] * 1e6:.2f} us  {errors[k]:+9.1f} ps", file=sys.stderr)

    # read the settled control voltage
    _, (vctrl,) = spice.read_columns(folder / "loop_behavioural_vctrl.dat")

    print(f"start_error_ps = {measure.start_error_ps(ref, fb):.2f}")
    print(f"lock_error_ps = {measure.lock_error_ps(ref, fb):.2f}")
    print(f"settle_ns = {settle_time(ref_times, errors) * 1e9:.1f}")
    print(f"fb_mhz = {measure.frequency_hz(fb[-21:]) / 1e6:.4f}")
    print(f"vctrl_final_v = {vctrl[-1]:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        sys.exit(1)
