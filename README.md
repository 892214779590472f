# runfabricclock

runfabricclock is a fractional-N clock generator IP in SKY130 for the fabric of a network-on-chip
switch. It multiplies a 100 MHz reference to any rate from 0.8 to 1.2 GHz, at 1.8 V ±5 % from −40 to
125 °C, so the switch can clock its fabric at the rate its traffic and voltage allow. A three-stage
current-starved ring oscillator is locked by a charge-pump loop. Its feedback passes through a
multi-modulus divider of complementary pass-transistor JK flip-flop cells and a 7-bit digital-to-time
converter (DTC). A first-order accumulator swings the modulus between N and N+1, and the DTC delays
each divider edge by the accumulator's residue, so the phase detector sees almost no fractional error.

```
            +-----+  up, dn  +-------------+  vctrl  +----------+     +-------------+
 ref --+--->| pfd |--------->| charge_pump |----+--->| ring_osc |---->| ring_buffer |--+--> clk
       |    +-----+          +-------------+    |    +----------+     +-------------+  |
       |       ^ fb            ^ hold, hsel  loop_filter  ^ band[3:0]                  | fin
       |       |               |                          |                            v
       |    +------+   sign  +-----------------------------------+  p[2:0]   +-------------------+
       +--->| bbpd |-------->|  pll_ctrl: fracn, lms, sequencer, |---------->| divider, 8 to 15  |
            +------+         |  band_search, lock_detect, regs   |           | 3 x div23_cell    |
               ^ fb          +-----------------------------------+           +-------------------+
               |                ^ fb   | code[6:0] (one fb cycle ahead)                 | div_out
               +----------------+------+--+---------+ <---------------------------------+
                                          |   dtc   |  (code register on its own output edge)
                                          +---------+
 bias (beta multiplier) feeds the charge pump and the DTC
```

The output rate is f = (N + F/65536) × 100 MHz, with N from 8 to 12 and a 16-bit fractional word F.
The divider counts moduli 8 to 15, M = 8 + 4·p2 + 2·p1 + p0. Its cells are derived from the
divide-by-3 counter of "Design of 1/3 and 1/5 frequency dividers using a proposed JK flip-flop in
complementary pass-transistor logic" (section 2.1, Table 1), with a modulus input added; see
[doc/divider.rst](doc/divider.rst).

## Control logic

pll_ctrl (rtl/) runs on the 100 MHz reference and on the feedback clock. After reset you write N and
F, set LOAD and START, and wait for `locked`. The sequencer waits for the bias, searches the 16 bands
with the pump holding vctrl at vdd/3 and 2 vdd/3 (a band is kept when its two counts bracket the
target), closes the loop, waits for lock, centres the bbpd, calibrates the DTC gain by sign-LMS and
then runs. A near-integer word (F or 65536 − F below 1800) is first calibrated at F = 0x9E37 beside it.
`locked` rises only once the programmed word itself has held lock for four 256-cycle windows. During a
band search the clock output runs at trial-band frequencies (about 0.35 to 2.7 GHz over the corners),
so gate the fabric's clock on `locked`.

| Addr | Register | Bits |
|---|---|---|
| 0 | CONTROL | [0] LOAD applies the staged N and F together (self-clearing), [1] START, [2] PRESET starts from the preset registers straight into run, [3] CAL_OFF freezes the LMS and centring |
| 1 | N | [3:0] staged N; a write outside 8 to 12 is refused |
| 2 | F | [15:0] staged F; a LOAD with N + F/65536 above 12 is refused |
| 3 | BAND | write: preset; read: band in use |
| 4 | GAIN | gain word bits 16:1 (7.9); write: preset; read: word in use |
| 5 | MU | [3:0] fine step exponent (10), [7:4] coarse step exponent (5) |
| 6 | BBPD_TRIM | [5:0] write: preset; read: trim in use |
| 7 | SPAN_TRIM | [3:0] write: preset; read: trim in use |
| 8 | STATUS | [0] locked, [1] cal_fail, [2] write error, [3] watchdog, [4] internal lock, [5] band search failed, [11:8] state; write 1 to clear bits 2, 3 and 5 |
| 9, 10 | ACTIVE_N, ACTIVE_F | the pair in use in the feedback domain |

A rate change is a write of N and F followed by LOAD. The pair crosses into the feedback domain
through a shadow register, `locked` drops and the gain is rescaled by the period ratio. Within 2 % and
inside the present band's bracket the loop slews there; otherwise band search runs again.

## Results

Every figure below says where it comes from: the schematic (transistors with junction areas and
estimated wire loads), the extracted layout (the divider, the one block drawn so far) or the
phase-domain model, whose parameters come from block benches at the same corner. Every bench runs the
divider's extracted netlist. Unless a row names another run, each figure comes from the `.ci/run` on a
clean clone of commit 13a0fcd with the five-corner limits, which the datasheet calls CI-6. Later
commits added only the modulus register, so its block and model figures describe the design as it stands.
Jitter and phase noise are estimates from simulated sensitivities and device noise. Since CI-6 the
divider's modulus has been loaded by a register on the divider's out edge, with p decoded one step
ahead in fracn. Only the loop, power, dtc_timing and p_window benches simulate that register, so
the rows that name a later run for them come from the present circuits.

That run exited 2, with SIGNOFF PASS for the divider and SIGNOFF FAIL for the loop, which met 32 of
its 39 spec items. The loop's locked phase error missed at ss_hot (52.96 ps against 50 ps),
read on the slow tail of the 1 µs locking run. The locking run now lasts 1.4 µs and the loop rows
below come from it. The dtc_timing bench stopped at ss_hot in its fast-band sweep, because the
extracted divider miscounts at 1.411 GHz there, so the DTC step rows have no CI value at ss_hot. The
bench now prints the step rows first and reports the sweep's count as a row of its own, which stands
in `signoff/pending` at ss_hot. The model agreement, the logic's
slow-corner setup slack (−0.876 ns, met since) and the divider's moduli at ss_cold (7 of 8) missed too, and were
already listed in `signoff/pending`. Of the planted faults, the ring bank fault was not counted as caught, because the
ring bench stopped on it. That bench has been mended since (see Planted faults). The clean-clone run of commit edde762, with
these mends, exited 0 with SIGNOFF OPEN for the loop and caught all three faults (see the CI time
below).

Sign-off runs every block row and every model row at five corners: tt, ss_hot, ff_cold, ss_cold (slow
devices, 1.71 V, −40 °C, high R and C) and ff_hot (fast devices, 1.89 V, 125 °C, low R and C). The
transistor loop's rows run at the first three. At ss_cold and ff_hot every block and model row is
met except the divider's moduli at ss_cold, where the extracted divider miscounts modulus 9. The
reference spur is an upper bound, because the pump bench's spur run ramps its supply and its analysis
window still holds the tail of that start-up. The whole table with its limits is in
`build/signoff/pll/spec/table.md` after `make check`.

| Row (limit) | tt | ss_hot | ff_cold | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Slowest band at vctrl 0.5 V (at most 0.8 GHz) | 0.510 GHz | 0.397 GHz | 0.717 GHz | 0.318 GHz | 0.739 GHz | schematic, ring bench |
| Fastest band at vdd − 0.5 V (at least 1.2 GHz) | 1.919 GHz | 1.433 GHz | 2.762 GHz | 1.278 GHz | 2.601 GHz | schematic, ring bench |
| Least overlap of adjacent bands (at least 10 %) | 56.9 % | 50.1 % | 59.7 % | 67.0 % | 38.8 % | schematic, ring bench |
| Moduli 8 to 15 counted right at 1.35 GHz (all 8) | 8 | 8 | 8 | 7 (unmet) | 8 | extracted divider, divider bench |
| Highest input counted right, all 8 moduli (own figure) | | 1.350 GHz (schematic 1.875 GHz) | | | | extracted divider, divider bench `--sweep`, 25 MHz steps, `signoff sim` outside CI on commit f56bc02 (same divider) |
| DTC span, code 0 to 127 (at least 1.4 ns) | 1.421 ns (trim 9) | 1.471 ns (trim 8) | 1.405 ns (trim 10) | 1.417 ns (trim 1) | 1.585 ns (trim 15) | schematic, dtc bench |
| DTC INL before calibration (at most 1 LSB) | 0.21 LSB | 0.17 LSB | 0.28 LSB | 0.62 LSB | 0.45 LSB | schematic, dtc bench |
| DTC INL under mismatch, 10 fixed-seed samples (at most 1 LSB) | 0.16 to 0.29 LSB | | | | | schematic, dtc bench |
| Reference spur (at most −35 dBc) | −56.5 dBc | −56.1 dBc | −65.0 dBc | −40.1 dBc | −80.5 dBc | schematic, pump bench with the ring's gain, an upper bound |
| Least closed-loop bandwidth (at least 1.5 MHz) | 3.64 MHz | 3.49 MHz | 3.29 MHz | 3.40 MHz | 3.35 MHz | model |
| Greatest closed-loop bandwidth (at most 5 MHz) | 4.07 MHz | 4.13 MHz | 3.74 MHz | 4.18 MHz | 3.84 MHz | model |
| Least phase margin (at least 50°) | 56.0° | 52.6° | 57.9° | 53.5° | 57.6° | model |
| Jitter, 10 kHz to 50 MHz (at most 12 ps; stretch 9 ps at tt) | 7.6 ps | 5.9 ps | 8.6 ps | 8.5 ps | 5.9 ps | model estimate |
| Worst fractional spur after calibration (at most −30 dBc; stretch −35) | −46.9 dBc | −44.0 dBc | −47.4 dBc | −40.7 dBc | −44.0 dBc | model with the transistor DTC INL |
| DTC gain error after 20,000 cycles (at most 0.5 %) | 0.19 % | 0.19 % | 0.22 % | 0.37 % | 0.24 % | model, five fixed seeds |
| Analog power at 1.2 GHz (at most 14 mW, tt) | 5.91 mW | | | | | extracted divider, power bench with the modulus register, CI-8 (5.87 mW before it) |
| Start error of the locking run (at least 1000 ps) | 1201 ps | 1180 ps | 1214 ps | 1180 ps | 1210 ps | extracted divider, loop bench; tt, ss_hot and ff_cold from the clean-clone `.ci/run` of commit e68a66c with the modulus register (CI-8), ss_cold and ff_hot `signoff sim` outside sign-off on commit 389b2c3 before it |
| Locked phase error, last 20 cycles (at most 50 ps) | 16.0 ps | 32.1 ps | 12.8 ps | 20.5 ps | 16.5 ps | extracted divider, loop bench, runs as in the row above |
| Model against transistors, phase step (at most 20 %) | 26.8 % (unmet) | 27.0 % (unmet) | 15.6 % | 24.1 % | 18.7 % | model and extracted divider, loop bench, runs as in the row above |
| Logic bench failures, cases, unknown outputs after reset | 0, 20, 0 | | | | | RTL in Icarus around the time-domain model with its committed per-corner tables |
| Flow: setup and hold slack at ss_100C_1v60 and ff_n40C_1v95, 5 % derate (at least 0 ns) | 0.522, 0.291 ns (slow); 0.749, 0.098 ns (fast) | | | | | routed `pll_ctrl`, flow bench, `signoff sim` outside CI on commit e9e1152 (CI-6: −0.876 ns slow setup) |
| Flow: route DRC and antenna violations (none) | 0, 0 | | | | | routed `pll_ctrl`, flow bench |
| Band overlap between vdd/3 and 2 vdd/3 (own row, at least 10 %) | 44.8 % | 39.3 % | 46.1 % | 61.2 % | 16.7 % | schematic, ring bench |
| bbpd trim reach about aligned edges (own rows, at least ±150 ps) | −221 / +224 ps | −260 / +295 ps | −179 / +159 ps | −348 / +387 ps | −174 / +167 ps | schematic, bbpd bench |
| DTC step error at 1.2 and 0.8 GHz (own rows, at most 0.5 LSB) | 0.114, 0.288 LSB | 0.131, 0.444 LSB | 0.297, 0.645 LSB (0.8 GHz unmet) | 0.140, 0.465 LSB | 0.026, 0.089 LSB | extracted divider, dtc_timing bench with the modulus register on the divider's out, CI-8 |
| Latest safe modulus change after out less the modulus register's change, 1.35 GHz (own row, at least 1 ns) | 4.04 ns | 3.55 ns | 4.36 ns | 0.71 ns (unmet) | 4.27 ns | extracted divider, p_window bench, CI-8 (equal to `signoff sim` on commit a6867a7) |
| Bias start-up from 1 µs and 100 µs ramps (own rows) | both | both | both | both | both | schematic, bias bench |
| DTC passes code 0 before band search, after 1 µs and 100 µs ramps (own rows) | both | both | both | both | both | schematic, bias bench |

The loop bench runs every analog block as transistors at N = 10, F = 0x3333 (1.02 GHz), with pll_ctrl
itself in the loop through ngspice's d_cosim on Icarus, started in run from its preset registers
(band and vctrl from ring runs at that corner, the gain word from DTC runs) with the LMS at its fine
step. It runs 1.4 µs from a start error above 1 ns, so that the 20 cycles that the lock rows read
come after the closed loop's slowest time constant (447 ns at ss_hot) has decayed. The model then starts from the run's own phase error
and filter voltages and is compared on the zero crossing, the undershoot and its time, and the last
exit from ±50 ps. The model-agreement row misses at tt and ss_hot and stands in `signoff/pending`
with its attempts.

Each plot comes from the run that the datasheet's Plots section names. Phase noise by source is
drawn from the model bench of the clean-clone run of commit 13a0fcd at all five corners. The tuning
curves come from ring bench runs of the present bank at the first three corners, and the lock
transient from the loop runs of the table below at tt, ss_hot, ff_cold and ff_hot.

![Lock transient at four corners, with the model's response](doc/plots/lock_transient.png)

![Ring bands at every corner](doc/plots/tuning_curves.png)

![Phase noise by source](doc/plots/phase_noise.png)

![Cold start in the model, with pll_ctrl](doc/plots/cold_start.png)

| Loop run at | Last exit from ±50 ps | Locking run CPU | Whole bench CPU |
|---|---|---|---|
| tt | 748.5 ns | 1284 s | 1461 s |
| ss_hot | 805.6 ns | 974 s | 1111 s |
| ff_cold | 787.5 ns | 1517 s | 1721 s |
| ss_cold (outside sign-off) | 659.4 ns | 1238 s | 1412 s |
| ff_hot (outside sign-off) | 742.7 ns | 1242 s | 1452 s |

These are the loop bench runs of commit 389b2c3 (`signoff sim signoff/pll.toml loop --corner CORNER
--samples 0 -j 1`, extracted divider, every other block schematic).

CI-8, the clean-clone `.ci/run` of commit e68a66c with the modulus register and the loop_gain and
p_window benches, met 37 of the loop configuration's 42 spec items, the other five listed in
`signoff/pending` (model_agreement, divider_moduli, dtc_fast_band_counted, divider_p_margin at
ss_cold and dtc_step_0g8 at ff_cold), and its spec runs took 84 minutes on a machine on which every
bench took 1.7 to 2.2 times its CPU of the run of commit edde762 (the loops 3,072, 2,180 and
3,838 s, the pump 553 to 655 s, the model 623 to 767 s), so the whole run went over the 90-minute
limit there: it exited 0 after 107 minutes (6,404 s) and 11.5 CPU-hours (41,374 s user), with
SIGNOFF PASS for the divider, SIGNOFF OPEN for the loop and all three planted faults caught (their
runs took 1,162 s). See ci_cpu in `signoff/pending`.

The clean-clone `.ci/run` of commit edde762, with the 1.4 µs locking run, took 72.5 minutes
(4,348 s) on eight cores and 6.5 CPU-hours (23,246 s user), under the 90-minute limit but over the
60-minute and 6 CPU-hour aim, which stands in `signoff/pending` as ci_cpu. It exited 0 after 405
pytest tests, with SIGNOFF PASS for the divider and SIGNOFF OPEN for the loop (35 of 40 spec items
met, the other five listed in `signoff/pending`, and all three planted faults caught). The loop's
spec runs took 48.9 minutes and its planted faults 21.1 minutes. Its loop, block and model figures
equal those quoted above from CI-6 and from the loop runs of commit 389b2c3. The clean-clone run of
commit c892be8, which adds the rate word latch and the flow on the measured fb waveform, also exited
0 (36 of 40 spec items met, the flow rows among them, all three faults caught), but took 84 minutes
(5,037 s) and 8.4 CPU-hours (29,918 s user). Its loop figures equal those above, and every bench took
about 30 % more CPU than in the run of commit edde762 for the same work (the tt loop 2,159 against
1,456 s, the model bench 581 to 729 s), so the machine ran slower during it, and a run can come
within 6 minutes of the 90-minute limit.

| Bench | Runs in CI | CPU a run |
|---|---|---|
| loop | 3 | 1,121 to 1,706 s |
| flow | 1 | 3,209 s (1,610 s wall) |
| model | 5 | 421 to 528 s |
| dtc_timing | 5 | 396 to 475 s |
| pump | 5 | 318 to 355 s |
| ring | 5 | 185 to 232 s |
| dtc | 15 (five corners, ten mismatch samples at tt) | 154 to 218 s, 300 MB |

The dtc bench's sweep now takes a 30 ps breakpoint grid about each input edge and before each expected
output edge, and steps of up to 200 ps elsewhere, and saves only the three vectors it reads. At tt it
gave a span of 1.4492 ns and INL of 0.2542 LSB in 152 s of CPU and 300 MB, against 1.4496 ns and
0.2705 LSB in 493 s and 2.1 GB with its former 10 ps ceiling (`signoff sim signoff/pll.toml dtc
--corner tt --samples 0` on commits 4c7082b and 2cdb53b, schematic), so the span moved 0.4 ps and the
INL 0.016 LSB.

Figures that no row holds: the pump's pulsed offset is within the plan's 15 ps at every sign-off
corner (worst 10.9 ps at ss_hot, pump bench, schematic) and at the four crossings (worst 11.1 ps,
`signoff sim` outside CI). The free-running ring's phase noise is −88.1, −89.6 and −86.6 dBc/Hz at
1 MHz near 1.2 GHz, an estimate from the charge-kick ISF and .noise on the ring of commit a51aa6d with
its buffer and the extracted divider (outside CI), 0.2 to 1.5 dB above the previous ring's. The
transistor loop was run once at ss_cold and ff_hot outside sign-off and locks at both (20.5 and
16.5 ps). Each block's bench was also run at the crossings of the specification's ranges, and every
block meets its rows there, see [Crossing corners](doc/crossings.rst).

## Release check

`signoff run --release` applies the release bars, under which nothing may stay open. On a clean clone
of commit 60c4ef1, `signoff run signoff/divider.toml --release` gave SIGNOFF PASS (DRC, LVS,
extraction, divider_moduli at three corners and the layout fault), in 3 minutes. The loop's
configuration, `signoff/pll.toml`, has not been run with `--release`, because a whole run takes over
an hour. It can't pass while `signoff/pending` holds open items, and the clean-clone CI run of commit
13a0fcd missed 7 of its 39 spec items and counted no catch for the ring fault (see Results).

## Using it

You need the machine's EDA tools: ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus
Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11, the sky130A PDK under `$PDK_ROOT` (required; nothing falls back to a default
folder), and `signoff`, the sign-off command installed on this machine. The project's benches and
limits are judged by `signoff`, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed stands in [signoff/pending](signoff/pending). The Python packages
(numpy, scipy, control, matplotlib, pytest, cocotb, gdstk) are installed into `build/venv` from
`requirements.txt`.

| Command | What it does |
|---|---|
| `make` | Runs the closed loop on transistors at the typical corner and prints its figures |
| `make check` | Runs the tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make flow` | Takes `pll_ctrl` through the OpenROAD flow and prints its slack and violations |

`make check` is the test command that CI runs. `make ring`, `divider`, `dtc`, `dtc_timing`, `bbpd`,
`pfd`, `pump`, `power`, `bias`, `model` or `loop` runs one bench, with `CORNER=ss_hot`,
`ff_cold`, `ss_cold` or `ff_hot` for another corner, and `make logic` the logic bench. `make tables` builds the gm/ID
and delay tables, `make plots` redraws the lock transient from a sign-off run, `make crossings` runs
each block's bench at the crossing corners of `benches/crossings.toml`, and `make behavioural` closes
the loop on behavioural blocks at nominal parameters (not fitted to the corners, and not part of CI).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, registers, programming
sequence, every row's figures with their runs, the plots and a porting note on what changed from the
65 nm, 0.7 V dividers of the reference paper.

What is not built or not met yet is listed in `signoff/pending`, which CI prints. The design review
table is [doc/design_review.rst](doc/design_review.rst), and the failures met on the way are in
[doc/design_notes.rst](doc/design_notes.rst).

## Divider layout

The divider is drawn by `layout/divider.py` (gdstk): one `div23_cell` drawn once and placed three
times, the output buffer, rails, well and substrate ties, and a label on metal for every port.
`make layout` writes `build/layout/divider.gds`, which is never committed, and `make check` builds it
before sign-off. `signoff/divider.toml` (kind analog) checks it with the kit's KLayout deck and Magic's
full rules, matches it against `circuits/divider.spice`, extracts its capacitance and runs the divider
bench on the extracted netlist, and `signoff/pll.toml` gives the divider's layout to every bench of
the loop. In the clean-clone `.ci/run` of commit 13a0fcd, after 403 pytest tests passed, the
divider's sign-off gave SIGNOFF PASS: no DRC violation, 244 devices and 7 ports matched, 9,267 um²,
and divider_moduli met at tt, ss_hot and ff_cold. The planted fault `tests/faults/divider_rail_via.patch`
removes the vias from the rail stubs, and LVS catches it. The layout, its wiring and the resizing it
forced are in [Multi-modulus divider](doc/divider.rst), and the picture is
`doc/plots/divider_layout.png` (`$PYTHON_EXE layout/plot.py build/layout/divider.gds doc/plots/divider_layout.png`).
The extracted divider counts right only up to 1.35 GHz at ss_hot, and at ss_cold it counts 7 of the 8
moduli at 1.35 GHz in the loop's sign-off, so both stand in `signoff/pending`.

## Logic through the OpenROAD flow

`pll/benches/flow.py` takes `pll_ctrl` through the kit's stock OpenROAD flow on sky130_fd_sc_hd
(`flow/config.mk`, `flow/constraint.sdc`) as the sign-off configuration's `flow` bench. It times the
ss_100C_1v60 and ff_n40C_1v95 Liberty, the nearest corners that the kit ships to the product's slow
and fast corners, with a 5 % derate, ref_clk at 10 ns and fb at 8.889 ns, its shortest cycle in run.
The bench prints the worst setup and hold slack at each corner and the route DRC and antenna counts
from the flow's own reports, and fails where a report or a line can't be read. In the clean-clone
run of commit 13a0fcd the routed block missed setup at the slow corner by 0.876 ns, on the bbpd
centring trim (`calibration.ones` to `calibration.trim_fine[7]`). That step is now registered ahead of
its add, and fb is clocked with the DTC output's narrowest measured high time, 1.567 ns (dtc_timing
bench at ss_hot). A flow bench run outside CI on commit 5cfd2f6 (`signoff sim signoff/pll.toml flow`)
then met every flow row: setup slack 0.432 and 0.753 ns and hold slack 0.226 and 0.086 ns at the slow
and fast corners, no route DRC or antenna violation, 13,985 cells, 889 s wall and 2,593 s CPU. The routed block's LVS is not run, because the flow's `make lvs` fails as installed.

## Planted faults

Each planted fault is a patch in `tests/faults/`, whose first lines say that it is a deliberate test
bug, and sign-off applies it to a copy of the project and must see the named row fail.
`signoff/divider.toml` plants `divider_rail_via.patch` (caught by LVS), and `signoff/pll.toml` plants
three more: a loop filter resistor drawn twice as long (caught by loop_gain_margin in the loop_gain
bench, the model bench's filter, ring curve and pump part run alone, so that the fault does not rerun
the noise runs),
an oversized least band capacitor in the ring (band_overlap_segment in the ring bench) and a
reversed sign-LMS update (logic_failures in the logic bench). In the clean-clone run of commit
13a0fcd the filter fault was caught (phase_margin 30.4 to 41.5° over the five corners) and so was the
logic fault (69 failed checks). The ring fault was not counted, because with it band 8 ran at
0.985 GHz, above the 0.979 GHz bound that the bench had set from band 7, and the ring bench stopped at
every corner. A band that outruns the one before it is now run again at a finer time step, and on a
copy with the fault the bench reads −9.03 % at tt (ring bench, schematic, `signoff sim` outside CI on
commit 8770c3c).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and `pll_analog.spice`, which joins them with kit drivers |
| `rtl/` | Synthesisable SystemVerilog, one module a file: `pll_ctrl` and `fracn`, `lms`, `sequencer`, `band_search`, `lock_detect`, `regs` |
| `model/` | The phase-domain model (loop, band search, jitter, spurs, LMS, phase step) and the time-domain loop of the logic bench, with its per-corner tables in `model/data/` |
| `pll/` | Bench scripts (`pll/benches/`), measurements, noise extraction, plots, the ngspice and d_cosim helpers |
| `benches/` | The logic bench (cocotb), the d_cosim wrappers, the crossing corners and the behavioural loop deck |
| `sizing/` | The script that builds gm/ID and delay tables from ngspice sweeps of the kit devices |
| `layout/` | The divider's layout script, its picture script and the wiring report of the extracted netlist |
| `signoff/` | The sign-off configurations (`pll.toml`, `divider.toml`), their copies of the locked limits, and the pending list |
| `tests/` | pytest tests; test inputs the project writes are in `tests/cases/` |
| `flow/` | The OpenROAD flow's configuration, constraints and the scripts it runs after the clock tree and at the end |
| `doc/` | The datasheet, the divider, the crossing corners, the design review table and the design notes |

## Sizing tables

The gm/ID and delay tables are generated from ngspice sweeps of the kit devices at the five sign-off
corners, and are not committed. Run `python3 -m sizing.tables` (about a minute). It writes
`build/sizing/gmid.csv`, `fo4.csv` and `starved.csv`. `gmid.csv` holds gm/ID, ID/W, vdsat, vth,
gds/W, gm/gds, cgg/W and ft against VGS at VDS 0.2 to 1.2 V for nfet_01v8, pfet_01v8,
nfet_01v8_lvt and pfet_01v8_lvt. `sizing.lookup` reads them, for example
`width(10e-6, 12, 0.5, "tt")` or `fo4("ff_cold")`.
