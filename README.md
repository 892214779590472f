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

RESULTS_TABLE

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
tables, `make behavioural` closes the loop on behavioural blocks, and `make ring`, `make divider`,
`make dtc`, `make pump` or `make loop` run one bench, with `CORNER=ss_hot` or `CORNER=ff_cold` for
another corner.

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
