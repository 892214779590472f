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
then runs. In run the LMS and the bbpd centring keep running, and the DTC's span trim walks a step,
with the gain rescaled, whenever the gain leaves its range as the die's temperature moves, so a die
calibrated at one end of the temperature range keeps every feedback edge at the other. A near-integer word (F or 65536 − F below 1800) is first calibrated at F = 0x9E37 beside it.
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

The table below holds every row of the loop's sign-off configuration at the five sign-off corners:
tt, ss_hot (slow devices, 1.71 V, 125 °C, high R and C), ff_cold (fast devices, 1.89 V, −40 °C, low R
and C), ss_cold (slow, 1.71 V, −40 °C, high R and C) and ff_hot (fast, 1.89 V, 125 °C, low R and C).
Every figure in it comes from CI-11, the `.ci/run` on a clean clone of commit ca1974d. The source column
says what was simulated: the schematic (transistors with junction areas and estimated wire loads),
the extracted divider (its drawn layout's capacitance, with every other block as schematic) or the
phase-domain model, whose parameters come from the block benches of the same run and corner. Jitter
and phase noise are estimates from simulated sensitivities and device noise. The transistor loop's
rows (lock_start, lock_corners, model_agreement) run at tt, ss_hot and ff_cold only, and a dash marks
a corner that a row does not run at. A row marked pending stands in [signoff/pending](signoff/pending)
with its attempts. The table is written by `python3 -m pll.results build/signoff` from a run's
figures.

<!-- results begin: written by python3 -m pll.results, do not edit by hand -->
| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| phase error that the locking run starts from (lock_start) | at least 1000 ps | 1202 | 1181 | 1214 | – | – | transistors, extracted divider |
| largest phase error over the last 20 reference cycles, typical corner (lock_typical) | at most 50.0 ps | 16.4 | – | – | – | – | transistors, extracted divider |
| largest phase error over the last 20 reference cycles (lock_corners) | at most 50.0 ps | 16.4 | 21.4 | 13.0 | – | – | transistors, extracted divider |
| largest difference of the model's and the transistors' responses to a phase step applied to the settled loop, each averaged over the fractional sequence's period: zero-crossing time, undershoot and its time, each as a share of the transistor figure (model_agreement) | at most 20.0 % | 17.9 | 3.20 | 11.4 | – | – | transistors, extracted divider |
| failed checks of the self-checking logic bench (logic_failures) | at most 0 failures | 0 | – | – | – | – | RTL in Icarus |
| logic bench cases run to completion (logic_cases) | at least 6 cases | 25 | – | – | – | – | RTL in Icarus |
| outputs unknown after reset (logic_reset) | at most 0 outputs | 0 | – | – | – | – | RTL in Icarus |
| worst setup slack, slow library corner, 5 % derate (flow_setup_slow) | at least 0 ns | 0.291 | – | – | – | – | routed pll_ctrl |
| worst hold slack, slow library corner, 5 % derate (flow_hold_slow) | at least 0 ns | 0.524 | – | – | – | – | routed pll_ctrl |
| worst setup slack, fast library corner, 5 % derate (flow_setup_fast) | at least 0 ns | 0.321 | – | – | – | – | routed pll_ctrl |
| worst hold slack, fast library corner, 5 % derate (flow_hold_fast) | at least 0 ns | 0.126 | – | – | – | – | routed pll_ctrl |
| detailed-route DRC violations (flow_route_drc) | at most 0 violations | 0 | – | – | – | – | routed pll_ctrl |
| antenna violations after routing (flow_antenna) | at most 0 violations | 0 | – | – | – | – | routed pll_ctrl |
| least closed-loop bandwidth over the tuning range (bandwidth_low) | at least 1.50 MHz | 3.72 | 2.92 | 3.52 | 3.49 | 2.79 | model |
| greatest closed-loop bandwidth over the tuning range (bandwidth_high) | at most 5.00 MHz | 4.21 | 4.01 | 4.08 | 4.16 | 3.73 | model |
| least phase margin over the tuning range (phase_margin) | at least 50.0 deg | 54.0 | 51.3 | 56.2 | 51.9 | 56.5 | model |
| integrated rms jitter, 10 kHz to 50 MHz, estimate from simulated sensitivities and device noise (jitter) | at most 12.0 ps | 8.06 | 7.49 | 8.42 | 11.2 | 7.22 | model |
| integrated rms jitter at the typical corner (stretch) (jitter_typical) | at most 9.00 ps | 8.06 | – | – | – | – | model |
| worst fractional spur after calibration, DTC nonlinearity from the transistor bench (fractional_spur) | at most −30.0 dBc | −46.6 | −36.4 | −45.5 | −38.8 | −42.7 | model |
| worst fractional spur after calibration (stretch) (fractional_spur_stretch) | at most −35.0 dBc | −46.6 | −36.4 | −45.5 | −38.8 | −42.7 | model |
| DTC gain error after 20,000 reference cycles of calibration (dtc_gain_error) | at most 0.500 % | 0.190 | 0.145 | 0.357 | 0.305 | 0.236 | model |
| DTC delay span from code 0 to code 127 (dtc_span) | at least 1.40 ns | 1.42 | 1.47 | 1.41 | 1.42 | 1.59 | schematic |
| DTC INL before calibration, nominal devices (dtc_inl) | at most 1.00 LSB | 0.209 | 0.165 | 0.272 | 0.626 | 0.445 | schematic |
| DTC INL before calibration under device mismatch (dtc_inl_mismatch) | at most 1.00 LSB | 0.284 (worst of 10) | – | – | – | – | schematic |
| reference spur at 100 MHz offset (reference_spur) | at most −35.0 dBc | −77.0 | −74.3 | −80.4 | −68.9 | −81.2 | schematic, ring's gain |
| lowest band at the bottom of the control window reaches 0.8 GHz (band_low_edge) | at most 0.800 GHz | 0.578 | 0.450 | 0.758 | 0.425 | 0.727 | schematic |
| highest band at the top of the control window reaches 1.2 GHz (band_high_edge) | at least 1.20 GHz | 1.97 | 1.45 | 2.64 | 1.64 | 2.17 | schematic |
| least overlap of adjacent bands, as a share of the narrower band (band_overlap) | at least 10.0 % | 62.2 | 53.7 | 66.9 | 66.6 | 51.5 | schematic |
| moduli 8 to 15 counted right with a 1.35 GHz input (divider_moduli) | at least 8 moduli | 8 | 8 | 8 | 8 | 8 | extracted divider |
| analog power at 1.2 GHz (analog_power) | at most 14.0 mW | 6.14 | – | – | – | – | extracted divider, rest schematic |
| least overlap of adjacent bands between the band search's hold levels vdd/3 and 2 vdd/3 (band_overlap_segment) | at least 10.0 % | 52.0 | 43.9 | 56.2 | 60.7 | 33.9 | schematic |
| least temperature span, -40 to 125 C, over which the band that band search keeps at the corner holds every target from 0.8 to 1.2 GHz (25 MHz grid) inside the control window, window ends interpolated linearly between the simulated temperatures (band_drift_span, pending) | at least 165 C | 165 | 165 | 136 (unmet) | 165 | 165 | schematic |
| bbpd trim reach with fb early, about aligned edges (bbpd_trim_early) | at least 150 ps | 221 | 260 | 179 | 347 | 174 | schematic |
| bbpd trim reach with fb late, about aligned edges (bbpd_trim_late) | at least 150 ps | 224 | 295 | 159 | 388 | 167 | schematic |
| bbpd decision point moves one way with the trim code (bbpd_trim_monotonic) | at least 1 flag | 1 | 1 | 1 | 1 | 1 | schematic |
| bias outputs within 10 % of their final current after a 1 us supply ramp (bias_startup_1us) | at least 1 flag | 1 | 1 | 1 | 1 | 1 | schematic |
| bias outputs within 10 % of their final current after a 100 us supply ramp (bias_startup_100us) | at least 1 flag | 1 | 1 | 1 | 1 | 1 | schematic |
| DTC passes every divider pulse, code 0, before band search begins after a 1 us supply ramp (bias_dtc_ready_1us) | at least 1 flag | 1 | 1 | 1 | 1 | 1 | schematic |
| DTC passes every divider pulse, code 0, before band search begins after a 100 us supply ramp (bias_dtc_ready_100us) | at least 1 flag | 1 | 1 | 1 | 1 | 1 | schematic |
| DTC delay error stepping from code 0 to the largest code in use at 1.2 GHz, real divider pulse (dtc_step_1g2) | at most 0.500 LSB | 0.100 | 0.161 | 0.275 | 0.141 | 0.024 | extracted divider |
| DTC output rise ahead of its input fall at the largest code in use at 1.2 GHz, real divider pulse (dtc_margin_1g2) | at least 0.300 ns | 0.793 | 0.643 | 0.874 | 0.703 | 0.615 | extracted divider |
| DTC output rise ahead of its input fall at 1.2 GHz at the other temperature end, with the span trim calibrated at the corner and walked on as in run (dtc_drift_margin) | at least 0.300 ns | 0.527 | 0.559 | 0.615 | 0.641 | 0.711 | extracted divider |
| divider counts the fastest trial band of band search (band 0 at 2 vdd/3) in the DTC timing bench's code sweep (dtc_fast_band_counted) | at least 1 flag | 1 | 1 | 1 | 1 | 1 | extracted divider |
| latest safe modulus change after the divider's out edge less the modulus register's latest p change, extracted divider at 1.35 GHz (divider_p_margin) | at least 1.00 ns | 4.19 | 3.70 | 4.54 | 3.73 | 4.44 | extracted divider, register schematic |
| DTC delay error stepping from code 0 to the largest code in use at 0.8 GHz, real divider pulse (dtc_step_0g8, pending) | at most 0.500 LSB | 0.276 | 0.410 | 0.662 (unmet) | 0.460 | 0.092 | extracted divider |
| spread of the delay from fin to out over the modulus changes 8 to 15 and back and N to N + 1 and back (N 8 to 12), extracted divider at 1.35 GHz (divider_delay_spread, pending) | at most 5.00 ps | 22.4 (unmet) | 104 (unmet) | 18.9 (unmet) | 65.5 (unmet) | 19.1 (unmet) | extracted divider |
| least overlap of adjacent bands among bands 0 to 2 between the band search's hold levels vdd/3 and 2 vdd/3, where one bank unit moves the frequency most (band_overlap_fast_bands) | at least 10.0 % | 52.1 | 44.8 | 56.2 | 60.6 | 33.8 | schematic |
| worst fractional spur after LOAD (10, 0xF8F8) then (8, 0x0800) with the DTC then 15 % faster or slower, model (drift_rate_spur) | at most −30.0 dBc | −52.4 | −56.6 | −53.9 | −42.8 | −46.2 | model |
| DTC gain error once settled after that rate change and drift, model (drift_rate_gain_error, pending) | at most 0.500 % | 0.196 | 0.172 | 0.121 | 0.518 (unmet) | 0.389 | model |
| worst fractional spur at (10, 600) and (10, 64936) with the bbpd decision point moved by its hot to cold difference, centring running, model (drift_bbpd_spur) | at most −30.0 dBc | −52.8 | −47.1 | −49.6 | −43.1 | −46.3 | model |
| DTC gain error once settled after that bbpd move, model (drift_bbpd_gain_error) | at most 0.500 % | 0.025 | 0.099 | 0.105 | 0.132 | 0.052 | model |
| least phase margin over the tuning range, from the model bench's filter, ring curves and pump alone (loop_gain_margin) | at least 50.0 deg | 54.0 | 51.3 | 56.2 | 51.9 | 56.5 | model |
| error of the ring frequency shift per uA into vbp by the sum of ISF and frozen transfers that the ring noise takes, against transients at plus and minus 1 uA, at the jitter's lock point (ring_isf_bias_vbp, pending) | at most 15.0 % | 14.9 | 21.1 (unmet) | 8.71 | 27.1 (unmet) | 4.59 | model |
| the same for a DC current into vbn, which reaches the nfet starvers alone (ring_isf_bias_vbn) | at most 15.0 % | 6.38 | 11.3 | 2.33 | 6.30 | 3.58 | model |
<!-- results end -->

CI-11, the clean-clone `.ci/run` of commit ca1974d, exited 0 after 84.3 minutes on eight cores and
9.8 CPU-hours. The divider's configuration gave SIGNOFF PASS: no DRC violation under the kit's
KLayout deck and Magic's full rules, LVS matched, the extracted divider counted all eight moduli at
its corners, and its planted layout fault was caught. The loop's configuration gave SIGNOFF OPEN, so
the design is not signed off. It met 47 of its 52 spec items. The five others are listed in
`signoff/pending`: band_drift_span at ff_cold, dtc_step_0g8 at ff_cold, divider_delay_spread at
every corner, drift_rate_gain_error at ss_cold and ring_isf_bias_vbp at ss_hot and ss_cold. Its
three planted faults were caught.

The model's ring noise gives each device's part at each ring node the sign of its transfer there,
from AC runs of the held ring (Design notes, Ring noise of the shared bias cancelled over the cycle),
so the noise of the bias that every stage shares, the pfet diode xmbp above all, adds over each
node's rising and falling phases. Two rows set the noise sum's frequency shift for a DC current into
the bias nets vbp and vbn beside transients of the same ring. The vbn row is met at every corner.
The vbp row reads the shift up to 27 % high, so the jitter errs high there, and it is over its 15 %
at ss_hot and ss_cold. Every block and transistor-loop row reads as in CI-10 to the last digit,
since only the model bench runs the noise code.

| Planted fault (`tests/faults/`) | Slip | Caught in CI-11 by |
|---|---|---|
| `divider_rail_via.patch` | the divider's rail stubs lose their via1 | LVS of the divider |
| `filter_resistor_long.patch` | the loop filter resistor drawn twice as long | loop_gain_margin, 29.4° at ss_hot (loop_gain bench at ss_hot alone, `signoff sim` as the fault's command) |
| `ring_lsb_capacitor.patch` | the ring bank's least capacitor drawn at the next bit's size | band_overlap_fast_bands, −27.8 % at ff_hot and under 10 % at three corners (ring_hold bench, bands 0 to 2 at the hold levels) |
| `lms_sign_reversed.patch` | the sign-LMS update's sign reversed | 5 failed checks, 4 of 11 in test_fractional_lock with the gain 100 % off and cal_fail never set in test_calibration_cannot_succeed (the logic bench's two calibration cases alone, `--strict`) |

The loop bench runs every analog block as transistors at N = 10, F = 0x3333 (1.02 GHz), with the
divider extracted and `pll_ctrl` in the loop through ngspice's d_cosim on Icarus. It starts in run
from its preset registers with at least 1 ns of phase error, reads the lock rows on the 20 cycles
before 1.4 µs, then delays the reference by 1 ns and runs 500 ns more. The model starts from the
settled loop, takes the same step, and both responses are averaged over the five edges of the
fractional sequence. In CI-11, as in CI-10, they agree on the zero crossing (111.1, 132.0 and 117.0 ns for the
transistors, 115.6, 132.4 and 119.8 ns for the model, at tt, ss_hot and ff_cold), and the largest
difference is the undershoot at tt (200.6 against 164.8 ps). The mean phase error of the five
positions of the fractional sequence over the 40 cycles before the step spans −9.9 to −7.4 ps at tt, −16.5 to
−12.5 ps at ss_hot and −6.0 to 1.0 ps at ff_cold.

![Lock transient at three corners, with the model's response to the phase step](doc/plots/lock_transient.png)

![Ring bands at every corner](doc/plots/tuning_curves.png)

![Phase noise by source](doc/plots/phase_noise.png)

The lock transient and the ring's bands are drawn from CI-9, whose loop and ring figures CI-10 and
CI-11 repeat: the lock transient from its loop runs and the ring's bands from its ring bench runs
(schematic). The phase noise by source is drawn from the model bench runs of CI-11 (an estimate from
simulated sensitivities and device noise).

Figures that no row holds, each from the run it names:

| Figure | Value | Run |
|---|---|---|
| Highest input at which the extracted divider counts all eight moduli, ss_hot, 25 MHz steps | 1.450 GHz (the schematic reached 1.875 GHz) | divider bench `--sweep`, `signoff sim` on commit b33ee9e |
| Transistor loop at ss_cold and ff_hot: lock error over the last 20 cycles, model against transistors on the step | 17.04 and 15.78 ps, 15.25 and 11.27 % | loop bench, `signoff sim` on commit 950e6ae outside sign-off |
| Free-running ring phase noise at 1 MHz at the jitter's lock point (an estimate) | −87.9, −89.4, −87.9, −84.4 and −93.6 dBc/Hz at tt, ss_hot, ff_cold, ss_cold and ff_hot | model bench (ISF and .noise on the schematic ring), CI-11 |
| Routed `pll_ctrl` | 14,653 cells, 257,625 µm² core | flow bench, CI-10 |

The sign-off's CPU in CI-11, from each run's own count (the machine ran the sign-off alone, with
eight cores):

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| loop | 3 | 2,687 to 4,214 s | 10,559 s |
| model | 5 | 756 to 942 s | 4,275 s |
| dtc_timing | 5 | 720 to 927 s | 3,930 s |
| flow | 1 (two threads) | 3,557 s | 3,557 s |
| dtc | 15 (five corners, ten mismatch samples at tt) | 189 to 250 s | 3,323 s |
| pump | 5 | 516 to 564 s | 2,711 s |
| ring | 5 | 265 to 369 s | 1,546 s |
| loop_gain | 5 | 139 to 199 s | 895 s |
| bbpd, bias, divider, p_window, ring_hold | 5 each | 22 to 174 s | 2,392 s |
| power, logic | 1 each | 341 and 616 s | 957 s |
| the loop's planted faults | 3 | | 333 s of wall time |

The loop's spec runs took 4,513 s of wall time, and the ff_cold loop alone ran 4,511 s (4,214 s of
CPU on one thread), so it sets the wall time whatever the other benches cost. The model bench's
noise part took 187 to 215 s of CPU a corner, against 103 s at ss_cold before the noise sum was
signed (`signoff sim` alone on the machine), for the transfer runs of the held ring and the four
transients on its bias nets. The whole run is over
the sign-off's budget of 75 minutes and 6 CPU-hours, which stands in `signoff/pending` as ci_cpu.

`signoff run --release` applies the release bars, under which nothing may stay open, so the loop's
configuration can't pass it while `signoff/pending` holds open items, and it has not been run with
it. The divider's configuration gave SIGNOFF PASS under `--release` on commit 950e6ae (its DRC, LVS,
extraction, divider_moduli at its corners and the layout fault, with only documents changed in the
working tree).

## Using it

You need the machine's EDA tools: ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus
Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11, the sky130A
kit under `$PDK_ROOT` (required; nothing falls back to a default folder), and `signoff`, the sign-off
command installed on this machine. The project needs `signoff`: it judges every bench, row and limit,
and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed stands in [signoff/pending](signoff/pending). The Python packages (numpy, scipy, control,
matplotlib, pytest, cocotb, gdstk) are installed into `build/venv` from `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | Draws the divider, then runs the closed loop on transistors at the typical corner and prints its figures |
| `make check` | Runs the tests (pytest), then `signoff run` on every configuration in `signoff/`; this is the test command that CI runs |

Every other target is listed by `make help`: one bench at one corner (`make dtc CORNER=ss_hot`), the
logic bench, the flow, the layout, the sizing tables, the plots and the crossing corners.

## Where the rest is

| Document | What it holds |
|---|---|
| [Datasheet](doc/datasheet.rst) | Pins, registers, programming sequence, every row with its run, the plots, the logic flow and a porting note on what changed from the reference paper's 65 nm, 0.7 V dividers |
| [Multi-modulus divider](doc/divider.rst) | The divider's cells, layout, wiring and modulus timing |
| [Crossing corners](doc/crossings.rst) | Each block's bench at the crossings of the specification's ranges |
| [Design review](doc/design_review.rst) | Each fault found in the plan and the design, its fix and the run that covers it |
| [Design notes](doc/design_notes.rst) | Each failure met on the way, with its cause and fix, and the record of earlier sign-off runs |
| [signoff/pending](signoff/pending) | Every figure not met yet and every part not built yet, which CI prints |

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and `pll_analog.spice`, which joins them with kit drivers |
| `rtl/` | Synthesisable SystemVerilog, one module a file: `pll_ctrl` and `fracn`, `lms`, `sequencer`, `band_search`, `lock_detect`, `regs` |
| `model/` | The phase-domain model and the time-domain loop of the logic bench, with their per-corner tables in `model/data/` |
| `pll/` | Bench scripts (`pll/benches/`), measurements, noise extraction, plots, the results table, the ngspice and d_cosim helpers |
| `benches/` | The logic bench (cocotb), the d_cosim wrappers, the crossing corners and the behavioural loop deck |
| `sizing/` | The script that builds gm/ID and delay tables from ngspice sweeps of the kit devices (`make tables`) |
| `layout/` | The divider's layout script, its picture script and the wiring report of the extracted netlist |
| `signoff/` | The sign-off configurations (`pll.toml`, `divider.toml`), their copies of the locked limits, and the pending list |
| `tests/` | pytest tests, planted faults in `tests/faults/`; test inputs the project writes are in `tests/cases/` |
| `flow/` | The OpenROAD flow's configuration and constraints for `pll_ctrl` |
| `doc/` | The documents above and the plots |
