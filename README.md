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
       |       ^ fb                 ^ hold  loop_filter   ^ band[3:0]                  | fin
       |       |                    |                     |                            v
       |    +------+   sign  +-----------------------------------+  p[2:0]   +-------------------+
       +--->| bbpd |-------->|        pll_ctrl (logic)           |---------->| divider, 8 to 15  |
            +------+         +-----------------------------------+           | 3 x div23_cell    |
               ^ fb             ^ fb             | code[6:0]                 +-------------------+
               |                |                v                                    | div_out
               +----------------+----------+---------+ <------------------------------+
                                           |   dtc   |
                                           +---------+
 bias (beta multiplier) feeds the charge pump and the DTC
```

The output rate is f = (N + F/65536) × 100 MHz, with N from 8 to 12 and a 16-bit fractional word F.
The divider counts moduli 8 to 15, M = 8 + 4·p2 + 2·p1 + p0. Its cells are derived from the
divide-by-3 counter of "Design of 1/3 and 1/5 frequency dividers using a proposed JK flip-flop in
complementary pass-transistor logic" (section 2.1, Table 1), with a modulus input added; see
[doc/divider.rst](doc/divider.rst).

## Results

Every figure below comes from the CI run of `signoff run signoff/pll.toml` on a clean clone of this
landing, on the schematic (transistors with junction areas and estimated wire loads, no layout yet).
Nothing is extracted yet, and the phase-domain model is not built yet, so no figure comes from either.
The whole table, with the rows not yet measured, is in `build/signoff/pll/spec/table.md` after a run.

| Row (limit) | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| Slowest band at vctrl 0.5 V (at most 0.8 GHz) | 0.448 GHz | 0.308 GHz | 0.712 GHz | ring |
| Fastest band at vdd − 0.5 V (at least 1.2 GHz) | 1.869 GHz | 1.309 GHz | 2.898 GHz | ring |
| Least overlap of adjacent bands (at least 10 %) | 28.9 % | 25.7 % | 31.1 % | ring |
| Moduli 8 to 15 counted right at 1.35 GHz (all 8) | 8 | 8 | 8 | divider |
| DTC span, code 0 to 127 (at least 1.4 ns) | 1.451 ns (trim 0) | 1.587 ns (trim 0) | 1.457 ns (trim 1) | dtc |
| DTC INL before calibration (at most 1 LSB) | 0.26 LSB | 0.15 LSB | 0.47 LSB | dtc |
| DTC INL under mismatch, 10 fixed-seed samples (at most 1 LSB) | 0.20 to 0.31 LSB | | | dtc |
| Start error of the locking run (at least 1000 ps) | 1197 ps | 1174 ps | 1209 ps | loop |
| Locked phase error, last 20 reference cycles (at most 50 ps) | 16.7 ps | 19.6 ps | 21.5 ps | loop |

The loop bench runs every analog block as transistors at N = 10, F = 0x3333 (1.02 GHz), with
`rtl/fracn.sv` acting through ngspice's d_cosim on Icarus. The DTC gain word is preset from the DTC's
own measured LSB at that corner and held, so the sign-LMS is frozen in this run (the LMS logic is not
built yet). Band and vctrl are preset from ring measurements that the same script makes at that
corner. The run then settles from a start error above 1 ns, as the plot shows.

![Lock transient at three corners](doc/plots/lock_transient.png)

The plot is drawn by `pll/plots.py` from the same CI run's waveforms (`make plots` after a sign-off run).

| Loop run at | Settled within 50 ps after | CPU time in CI | Wall time in CI |
|---|---|---|---|
| tt | 131 ns | 1771 s | 1795 s |
| ss_hot | 460 ns | 1402 s | 1426 s |
| ff_cold | 638 ns | 2090 s | 2116 s |

CPU times are the bench's whole run (presets, two short start-up runs and the 1.4 us locking run),
with the three corners and the other benches sharing eight cores. Run alone, the tt bench took about
18 minutes. The ff_cold run exceeded 30 minutes in CI, so that corner still owes the specification's
two-run stand-in (listed in `signoff/pending`). The whole sign-off run took 46 minutes on eight cores.

Figures that no row holds yet, printed by the pump and dtc benches in the same CI run (schematic):
the PFD's up/down overlap is 0.44, 0.61 and 0.33 ns at tt, ss_hot and ff_cold, the pump's largest
up/down mismatch is 0.03, 0.05 and 0.04 %, the offset it gives with real switching is at most 10.6,
19.8 and 4.1 ps (over the 15 ps budget at ss_hot), and the DTC draws 1.07, 1.06 and 1.04 mW against
its 0.8 mW budget. From the blocks' own schematic runs outside CI: the PFD has no dead zone at
ff_cold, and the bias gives 9.94, 10.49 and 9.92 uA. Reference spur, power, bandwidth, phase margin,
jitter, fractional spur and calibration are not measured yet.

## Using it

You need the machine's EDA tools: ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus
Verilog, Python 3.11, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed
on this machine. The project's benches and limits are judged by `signoff`, and only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
[signoff/pending](signoff/pending).

| Command | What it does |
|---|---|
| `make` | Runs the closed loop on transistors at the typical corner and prints its figures |
| `make check` | Runs the tests (pytest), then `signoff run` on every configuration in `signoff/` |

`make check` is the test command that CI runs. Other targets: `make tables` builds the gm/ID and delay
tables, `make behavioural` closes the loop on behavioural blocks (at nominal
parameters, not yet fitted to each corner's benches, so it is not yet the stand-in that a corner over
30 minutes needs), `make plots` redraws the lock transient from a sign-off
run, and `make ring`, `make divider`, `make dtc`, `make pump` or `make loop` run one bench, with
`CORNER=ss_hot` or `CORNER=ff_cold` for another corner.

What is not built or not met yet is listed in `signoff/pending`, which CI prints. The design review
table is [doc/design_review.rst](doc/design_review.rst), and the failures met on the way are in
[doc/design_notes.rst](doc/design_notes.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and `pll_analog.spice`, which joins them with kit drivers |
| `rtl/` | Synthesisable SystemVerilog (`fracn.sv`) |
| `pll/` | Bench scripts (`pll/benches/`), measurements, the ngspice and d_cosim helpers |
| `benches/` | The behavioural loop deck and the simulation-only wrapper of `fracn` for d_cosim |
| `sizing/` | The script that builds gm/ID and delay tables from ngspice sweeps of the kit devices |
| `signoff/` | The sign-off configuration, its copy of the locked limits, and the pending list |
| `tests/` | pytest tests; test inputs the project writes are in `tests/cases/` |
| `doc/` | The divider, the design review table and the design notes |

## Sizing tables

The gm/ID and delay tables are generated from ngspice sweeps of the kit devices at tt, ss_hot and
ff_cold, and are not committed. Run `python3 -m sizing.tables` (about 35 s). It writes
`build/sizing/gmid.csv`, `fo4.csv` and `starved.csv`. `gmid.csv` holds gm/ID, ID/W, vdsat, vth,
gds/W, gm/gds, cgg/W and ft against VGS at VDS 0.2 to 1.2 V for nfet_01v8, pfet_01v8,
nfet_01v8_lvt and pfet_01v8_lvt. `sizing.lookup` reads them, for example
`width(10e-6, 12, 0.5, "tt")` or `fo4("ff_cold")`.
