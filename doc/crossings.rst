Crossing corners
================

The sign-off corners pair slow devices with the hot end and low supply (ss_hot), and fast devices with
the cold end and high supply (ff_cold). The specification's ranges (1.8 V ±5 %, −40 to 125 °C) also
allow the opposite pairings, and a block can fail there although it passes at both sign-off corners.
Slow devices are slower still at the cold end, fast devices run with their lowest threshold at the
hot end and low supply, and a bias current set by a kit resistor moves against the transistors when
the resistor corner does. Each block's shortest testbench is therefore run once at
the four crossings below, outside CI. Every figure on this page comes from the schematic (transistors
with junction areas and estimated wire loads), not from the model or an extracted layout.

.. list-table:: Crossing corners (``benches/crossings.toml``)
   :header-rows: 1
   :widths: 16 12 12 12 16 32

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Case
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - typical
     - Slow devices at the cold end and low supply
   * - ff_hot
     - ff
     - 1.71 V
     - 125 °C
     - typical
     - Fast devices at the hot end and low supply
   * - ff_rc_high
     - ff
     - 1.89 V
     - −40 °C
     - high
     - High R and C against fast devices
   * - ss_rc_low
     - ss
     - 1.71 V
     - 125 °C
     - low
     - Low R and C against slow devices

You run all of them with ``make crossings``, or one bench at one corner with

.. code-block:: console

   signoff sim benches/crossings.toml BENCH --corner CORNER --out build/signoff/crossings.BENCH.CORNER

which leaves the run's decks, logs and waveforms in ``build/signoff/crossings.BENCH.CORNER/spec/``.
The limits are the specification's and apply at every corner. The rows marked as the project's own
are the design targets that the blocks' own benches hold at tt, ss_hot and ff_cold. The CPU time is
that of the whole ``signoff sim`` command, one ngspice thread, with another run beside it on the
machine.

Results
-------

.. list-table:: Outcome of each block's bench at the crossings
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Block
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
   * - ring
     - met
     - met
     - met
     - met
   * - divider
     - met
     - met
     - met
     - met
   * - bbpd
     - met (new run)
     - met
     - met
     - met
   * - pfd
     - met
     - met
     - met
     - met
   * - bias
     - met
     - met
     - met
     - met
   * - pump
     - met
     - met
     - met
     - met
   * - dtc
     - met (4-bit trim)
     - met
     - met (4-bit trim)
     - met

Every bench was run once at every crossing, with nominal devices. The fixed-seed mismatch samples of
the DTC's INL row were not run here. A bench that fails prints no figures, so its table says
failed and the text under it gives the error from its log. Each miss is described under its block and stays open
until the block is mended and the case is kept as a row of its own.

The bbpd bench was run again at ss_cold after its sweeps were changed to warm up with fb early. That
is the new run, on the circuits of commit 60c4ef1. The pump bench was also run again at all four
crossings after its hold string, steering gate and tap gate changes, the ring and the DTC after
their banks and trim were redrawn. Every other figure on this page is from the earlier runs.

Ring oscillator
---------------

The ring bench steps every band across the control window (0.5 V to vdd − 0.5 V), with the ring
loaded by its buffer and the divider input.

.. list-table:: Ring bench at the crossings
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - Slowest band at 0.5 V (``f_lowest_ghz``)
     - 0.377 GHz
     - 0.576 GHz
     - 0.506 GHz
     - 0.531 GHz
     - at most 0.8 GHz
   * - Fastest band at vdd − 0.5 V (``f_highest_ghz``)
     - 1.404 GHz
     - 2.059 GHz
     - 2.267 GHz
     - 1.670 GHz
     - at least 1.2 GHz
   * - Least overlap of adjacent bands (``overlap_min_pct``)
     - 67.7 %
     - 32.1 %
     - 57.5 %
     - 45.9 %
     - at least 10 %
   * - Least overlap inside the steep segment (``overlap_segment_min_pct``)
     - 62.1 %
     - 17.2 %
     - 42.4 %
     - 34.8 %
     - at least 10 % (project)
   * - CPU time
     - 287 s
     - 241 s
     - 292 s
     - 254 s
     -

.. code-block:: console

   signoff sim benches/crossings.toml ring --corner ss_cold --out build/signoff/crossings.ring.ss_cold
   signoff sim benches/crossings.toml ring --corner ff_hot --out build/signoff/crossings.ring.ff_hot
   signoff sim benches/crossings.toml ring --corner ff_rc_high --out build/signoff/crossings.ring.ff_rc_high
   signoff sim benches/crossings.toml ring --corner ss_rc_low --out build/signoff/crossings.ring.ss_rc_low

Every row is met. These runs are of the ring whose bank capacitors are switched by lvt transmission
gates with their idle plates held at vss (commit a51aa6d). The fastest band has the least margin at
ss_cold (1.404 GHz, 17 % above the highest rate), and the slowest band the least at ff_hot
(0.576 GHz). The overlap inside the steep segment is smallest at ff_hot (17.2 %), 7.2 points above
its target.

Divider
-------

The divider bench counts moduli 8 to 15 with a 1.35 GHz input, changing the modulus where the logic
changes it.

.. list-table:: Divider bench at the crossings
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - Moduli 8 to 15 counted right (``moduli_counted``)
     - 8
     - 8
     - 8
     - 8
     - at least 8
   * - Narrowest output pulse (``out_width_min_ns``)
     - 2.80 ns
     - 2.98 ns
     - 2.98 ns
     - 2.96 ns
     -
   * - CPU time
     - 89 s
     - 107 s
     - 94 s
     - 83 s
     -

.. code-block:: console

   signoff sim benches/crossings.toml divider --corner ss_cold --out build/signoff/crossings.divider.ss_cold
   signoff sim benches/crossings.toml divider --corner ff_hot --out build/signoff/crossings.divider.ff_hot
   signoff sim benches/crossings.toml divider --corner ff_rc_high --out build/signoff/crossings.divider.ff_rc_high
   signoff sim benches/crossings.toml divider --corner ss_rc_low --out build/signoff/crossings.divider.ss_rc_low

Every modulus is counted right at every crossing.

Bang-bang phase detector
------------------------

The bbpd bench measures the ref-path delay at all 64 trim codes, locates the flop's decision point at
the middle code with a coarse and then a fine sweep of the fb edge, and checks the end codes with a
fine sweep.

.. list-table:: BBPD bench at the crossings
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - Lowest decision point (``trim_min_ps``)
     - −303.0 ps
     - −202.8 ps
     - −243.3 ps
     - −208.6 ps
     - at most −150 ps (project)
   * - Highest decision point (``trim_max_ps``)
     - +286.3 ps
     - +229.0 ps
     - +337.5 ps
     - +154.4 ps
     - at least +150 ps (project)
   * - Every step rises (``monotonic``)
     - 1
     - 1
     - 1
     - 1
     - 1 (project)
   * - Largest step (``trim_step_max_ps``)
     - 13.1 ps
     - 7.6 ps
     - 12.5 ps
     - 7.3 ps
     -
   * - Decision point at code 32 (``offset_mid_ps``)
     - +26.3 ps
     - +17.5 ps
     - +64.6 ps
     - −19.4 ps
     -
   * - CPU time
     - 209 s
     - 218 s
     - 277 s
     - 221 s
     -

.. code-block:: console

   signoff sim benches/crossings.toml bbpd --corner ss_cold --out build/signoff/crossings.bbpd.ss_cold
   signoff sim benches/crossings.toml bbpd --corner ff_hot --out build/signoff/crossings.bbpd.ff_hot
   signoff sim benches/crossings.toml bbpd --corner ff_rc_high --out build/signoff/crossings.bbpd.ff_rc_high
   signoff sim benches/crossings.toml bbpd --corner ss_rc_low --out build/signoff/crossings.bbpd.ss_rc_low

The ss_cold column is from the new run, and the other three are from the earlier runs. The bbpd
circuit has not changed. Each of the bench's sweeps now begins with fb 50 ps early, so every sweep
meets the decision point from a low sign. In the earlier run at ss_cold the fine sweep of the end
codes began every window with the sign already high and found no turn, although the coarse sweep had
placed the decision point of code 32 near +31 ps. With the warm-up the bench finds decision points
from −303.0 to +286.3 ps at ss_cold, monotonic in the code with steps of at most 13.1 ps. Its end-code
check agrees with the coarse sweep to 0.96 ps, and the bbpd draws 141 µW there.

At ss_rc_low the highest decision point (+154.4 ps) clears the +150 ps target by 4.4 ps only.

Phase-frequency detector
------------------------

The pfd bench drives ten reference cycles with fb offsets of 0, ±1 ns, ±5 ps and ±2 ps, and loads the
outputs as the pump switches do. A dead zone would show as a wrong order of the up and dn edges at the
small offsets, a gain (width difference over twice the offset) falling below 1 there, or pulses that do
not reach the rail.

.. list-table:: PFD bench at the crossings
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - Gain at ±5 ps (``gain_5ps``)
     - 1.038
     - 1.036
     - 1.040
     - 1.029
     - no dead zone (project)
   * - Gain at ±2 ps (``gain_2ps``)
     - 1.037
     - 1.035
     - 1.040
     - 1.028
     - no dead zone (project)
   * - Wrong edge order at ±5 and ±2 ps (``small_order_errors``)
     - 0
     - 0
     - 0
     - 0
     - no dead zone (project)
   * - Lowest pulse height at ±5 and ±2 ps (``small_pulse_height_min_pct``)
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - no dead zone (project)
   * - Up and dn overlap, largest (``overlap_ps``)
     - 598 ps
     - 413 ps
     - 330 ps
     - 614 ps
     -
   * - Reset delay (``reset_delay_ps``)
     - 363 ps
     - 257 ps
     - 198 ps
     - 360 ps
     -
   * - CPU time
     - 29 s
     - 36 s
     - 28 s
     - 25 s
     -

.. code-block:: console

   signoff sim benches/crossings.toml pfd --corner ss_cold --out build/signoff/crossings.pfd.ss_cold
   signoff sim benches/crossings.toml pfd --corner ff_hot --out build/signoff/crossings.pfd.ff_hot
   signoff sim benches/crossings.toml pfd --corner ff_rc_high --out build/signoff/crossings.pfd.ff_rc_high
   signoff sim benches/crossings.toml pfd --corner ss_rc_low --out build/signoff/crossings.pfd.ss_rc_low

The PFD has no dead zone at any crossing. Its overlap is longest at ss_rc_low (614 ps), which sets the
offset that the pump's up and dn mismatch gives there.

Bias
----

The bias bench ramps the supply from 0 V over 1 µs and over 100 µs and loads each output with the pfet
diode of the block that takes it. A start-up figure of 1 means every output settles within 10 % of its
final current within 2 µs of the ramp's end.

.. list-table:: Bias bench at the crossings
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - Start-up from a 1 µs ramp (``startup_1us``)
     - 1
     - 1
     - 1
     - 1
     - 1 (project)
   * - Start-up from a 100 µs ramp (``startup_100us``)
     - 1
     - 1
     - 1
     - 1
     - 1 (project)
   * - Pump reference current (``ibias_cp_ua``)
     - 8.25 µA
     - 11.33 µA
     - 6.86 µA
     - 15.48 µA
     -
   * - DTC reference current (``ibias_dtc_ua``)
     - 8.08 µA
     - 11.11 µA
     - 6.77 µA
     - 14.96 µA
     -
   * - DTC passes every pulse before band search, 1 µs ramp (``dtc_ready_1us``)
     - 1 (from 0.2 ns)
     - 1 (from 0.1 ns)
     - 1 (from 0.1 ns)
     - 1 (from 0.2 ns)
     - 1 (project)
   * - DTC passes every pulse before band search, 100 µs ramp (``dtc_ready_100us``)
     - 1 (from 0.2 ns)
     - 1 (from 0.1 ns)
     - 1 (from 0.1 ns)
     - 1 (from 0.2 ns)
     - 1 (project)
   * - Bias power (``power_uw``)
     - 59.4 µW
     - 79.9 µW
     - 55.7 µW
     - 108.4 µW
     -
   * - CPU time
     - 94 s
     - 82 s
     - 159 s
     - 83 s
     -

.. code-block:: console

   signoff sim benches/crossings.toml bias --corner ss_cold --samples 0 -j 1 --out build/signoff/crossings.bias.ss_cold
   signoff sim benches/crossings.toml bias --corner ff_hot --samples 0 -j 1 --out build/signoff/crossings.bias.ff_hot
   signoff sim benches/crossings.toml bias --corner ff_rc_high --samples 0 -j 1 --out build/signoff/crossings.bias.ff_rc_high
   signoff sim benches/crossings.toml bias --corner ss_rc_low --samples 0 -j 1 --out build/signoff/crossings.bias.ss_rc_low

The bias bench also pulses a DTC from each ramp's end with a 3.33 ns pulse every 50 ns, code 0 and
trim 0, and asks that it pass every pulse before band search would begin, 1.28 µs after the ramp.
The table comes from the bench as it now stands, with the DTC's unfiltered bias, run on commit
e266fec with the commands above (schematic). The DTC passes every pulse from the first one, at all
four corners and after both ramps. With the filtered DTC bias that was later taken out (Design notes,
DTC) the DTC had passed every pulse only from 1.20 µs after a 1 µs ramp's end at ff_rc_high.

The bias starts from both ramps at every crossing. Its current follows the kit resistor, so the
crossings that set R against the transistors spread it from 6.86 µA (ff_rc_high) to 15.48 µA
(ss_rc_low), more than twice the 9.9 to 10.5 µA seen at the sign-off corners. The DTC and the pump
take this spread, and their own benches below show what it does to them.

Charge pump
-----------

The pump bench measures the up and dn currents with the output held at each end of the control window
(0.5 V and vdd − 0.5 V), the net charge per cycle of a locked pulse train with ref and fb aligned, the
hold levels for band search, and the reference spur with the PFD, pump, filter and a running ring
locked near 1.2 GHz at each window end. The pulsed offset is the phase offset at which the loop
cancels the net charge of real switching. The spur run moves fb by that offset, as the loop would.

.. list-table:: Pump bench at the crossings
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - Reference spur, worse window end (``ref_spur_dbc``)
     - −66.8 dBc
     - −80.5 dBc
     - −84.1 dBc
     - −71.0 dBc
     - at most −35 dBc
   * - Up current at 0.5 V (``up_ua_lo``)
     - 32.1 µA
     - 44.7 µA
     - 27.0 µA
     - 60.6 µA
     -
   * - Largest up and dn mismatch (``mismatch_pct``)
     - 0.05 %
     - 0.11 %
     - 0.04 %
     - 0.12 %
     -
   * - Up and dn overlap (``overlap_ns``)
     - 0.594 ns
     - 0.411 ns
     - 0.327 ns
     - 0.612 ns
     -
   * - Offset from static mismatch (``static_offset_ps``)
     - 0.3 ps
     - 0.5 ps
     - 0.1 ps
     - 0.7 ps
     -
   * - Pulsed offset at 0.5 V (``offset_pulsed_ps_lo``)
     - −11.1 ps
     - −5.7 ps
     - +5.8 ps
     - −10.9 ps
     -
   * - Pulsed offset at vdd − 0.5 V (``offset_pulsed_ps_hi``)
     - −10.4 ps
     - +0.6 ps
     - +6.2 ps
     - −6.9 ps
     -
   * - Offset with real switching (``pulsed_offset_ps``)
     - 11.1 ps
     - 5.7 ps
     - 6.2 ps
     - 10.9 ps
     - at most 15 ps (project)
   * - Largest hold level error (``hold_error_mv``)
     - 1.50 mV
     - 0.98 mV
     - 0.77 mV
     - 1.20 mV
     -
   * - Hold settling within 5 mV (``hold_settle_ns``)
     - 208.1 ns
     - 117.8 ns
     - 147.7 ns
     - 207.9 ns
     -
   * - CPU time
     - 444 s
     - 457 s
     - 543 s
     - 455 s
     -

.. code-block:: console

   signoff sim benches/crossings.toml pump --corner ss_cold --samples 0 -j 1 --out build/sim_x_pump_ss_cold
   signoff sim benches/crossings.toml pump --corner ff_hot --samples 0 -j 1 --out build/sim_x_pump_ff_hot
   signoff sim benches/crossings.toml pump --corner ff_rc_high --samples 0 -j 1 --out build/sim_x_pump_ff_rc_high
   signoff sim benches/crossings.toml pump --corner ss_rc_low --samples 0 -j 1 --out build/sim_x_pump_ss_rc_low

These figures are from the pump with the keeper on its idle hold string, the or2 steering gates on
its nfet switches and lvt pfet tap gates (Design notes, Charge pump), and the CPU time is the
bench's own. The pump meets its limit and the 15 ps offset budget at every crossing. The pulsed offset
lies between −11.1 ps (ss_cold, 0.5 V) and +6.2 ps (ff_rc_high, vdd − 0.5 V), and the two window
ends now differ by at most 6.3 ps.

Before these changes the pump missed at two crossings. At ss_cold vctrl came to rest 4.95 mV below
the higher tap (2vdd/3) and was still outside the bench's 5 mV band when the 500 ns hold run ended,
so the bench stopped before its spur run. The lvt tap gates bring that error to 0.95 mV. At ff_hot
the idle hold string floated near vdd and leaked into vout through the off pfet tap gates, so up
exceeded dn by 2.78 % and the pulsed offset was 127 ps. The keeper brings the mismatch to 0.11 %. The
pulsed offset was also 23.7 ps at ss_cold and 17.4 ps at ss_rc_low.

The spur figures come from the locked ripple: the rings start on their own supply ramp, the rest of
the spur run from its operating point, after a charge trim run (``signoff sim benches/crossings.toml pump`` at the four crossings on
commit 950e6ae, 760 to 910 s of CPU each, whose pulsed offsets equal those above within 0.1 ps). Before that change the spur run ramped its whole supply, and its window
held the start-up's tail, so it read −42.3, −70.1, −43.5 and −69.6 dBc at ss_cold, ff_hot,
ff_rc_high and ss_rc_low.

The pump current follows the bias, from 27 µA at ff_rc_high to 61 µA at ss_rc_low. At ss_rc_low the
filter resistor is at its low corner as well, which offsets part of the higher current in the loop
gain. Bandwidth and phase margin at the crossings are the model's to show and are not given here.

Digital-to-time converter
-------------------------

The dtc bench picks the lowest span trim whose span from code 0 to code 127 reaches 1.4 ns, then
sweeps all 128 codes once, in a scrambled order, on 100 MHz input edges. The DTC output must rise
while its input is still high, because the code register loads on that edge.

.. list-table:: DTC bench at the crossings
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - ss_cold
     - ff_hot
     - ff_rc_high
     - ss_rc_low
     - Limit
   * - Span, code 0 to 127 (``span_ns``)
     - 1.668 ns
     - 1.456 ns
     - failed
     - 1.508 ns
     - at least 1.4 ns
   * - INL before calibration (``inl_lsb``)
     - 1.11 LSB
     - 0.36 LSB
     - failed
     - 0.21 LSB
     - at most 1 LSB
   * - Span trim chosen (``s_trim``)
     - 0
     - 2
     - failed
     - 3
     -
   * - LSB (``lsb_ps``)
     - 13.17 ps
     - 11.45 ps
     - failed
     - 11.89 ps
     -
   * - DNL (``dnl_lsb``)
     - 0.52 LSB
     - 0.18 LSB
     - failed
     - 0.32 LSB
     -
   * - Power (``power_mw``)
     - 0.94 mW
     - 0.89 mW
     - failed
     - 0.99 mW
     -
   * - CPU time
     - 653 s
     - 661 s
     - 28 s
     - 629 s
     -

.. code-block:: console

   signoff sim benches/crossings.toml dtc --corner ss_cold --out build/signoff/crossings.dtc.ss_cold
   signoff sim benches/crossings.toml dtc --corner ff_hot --out build/signoff/crossings.dtc.ff_hot
   signoff sim benches/crossings.toml dtc --corner ff_rc_high --out build/signoff/crossings.dtc.ff_rc_high
   signoff sim benches/crossings.toml dtc --corner ss_rc_low --out build/signoff/crossings.dtc.ss_rc_low

The DTC misses at two crossings. At ss_rc_low it meets both rows, but only with the widest trim
(1.508 ns), so no trim is left in reserve there.

At ss_cold the INL is 1.11 LSB, over the specification's 1 LSB. The shortest trim already spans
1.668 ns there, and the error is a bow: +1.11 LSB at code 0, −0.48 LSB near code 64 and +0.88 LSB at
code 127. The largest DNL steps (up to 0.52 LSB) fall where a thermometer MSB unit switches in the
upper half of the range (codes 79 to 80, 95 to 96, 111 to 112), so each added unit delays the edge a
little more than the one before it.

At ff_rc_high the bench stops in its first trim scan with "dtc_scan0: out rose after in fell in
cycle 1". At the shortest trim the delay is 2.62 ns at code 0 and 5.02 ns at code 127, so the edge
at code 127 comes after the 5 ns high half of the input and the register misses its load. The bias
gives the DTC only 6.77 µA there, because the high resistor corner lowers the beta multiplier's
current while the high capacitor corner raises the load, and the delay grows with both. The span at
the shortest trim is about 2.5 ns, so no trim setting brings it back near 1.4 to 1.8 ns. In the loop
the divider's output is high for four oscillator periods (3.3 ns at 1.2 GHz), so at that rate the
DTC would miss its load from about code 36 upward.

The table above comes from the 2-bit span trim. The trim now has four bits, from 55 leg units at
trim 0 down to 13 at trim 15, and both misses are mended. At ss_cold the bench picks trim 6 and
gives a span of 1.432 ns with an INL of 0.533 LSB, after the bank nfets became lvt devices that
still conduct near the restoring threshold. At ff_rc_high it picks trim 2 and gives 1.434 ns and
0.456 LSB. At ff_hot and ss_rc_low it picks trim 13, with 1.590 ns and 0.327 LSB and with
1.402 ns and 0.276 LSB, so two trims are left in reserve at both. The four runs took 225, 274, 223
and 256 s of CPU (``signoff sim benches/crossings.toml dtc --corner NAME --samples 0 -j 1``,
schematic). A filter on the DTC's mirror gate that was later taken out (Design notes, DTC, attempt
5 of the bias noise) gave nearly the same figures with the same command: trim 2, 1.433 ns, 0.441 LSB
and 1.36 mW at ff_rc_high, and trim 13, 1.402 ns, 0.276 LSB and 1.06 mW at ss_rc_low.

Closed loop at ss_cold and ff_hot
---------------------------------

The block benches run at all five corners of the limits, but sign-off runs the transistor loop at
tt, ss_hot and ff_cold only, because a loop run costs 43 to 71 CPU minutes (the clean-clone sign-off run of commit 950e6ae). The loop bench was run
once at the two other corners of the limits (ss_cold: ss, 1.71 V, −40 °C, high R and C; ff_hot:
ff, 1.89 V, 125 °C, low R and C), with the extracted divider and every other block as its schematic,
locking at N = 10, F = 0x3333 from a 1.2 ns phase error.

.. list-table:: Loop bench at ss_cold and ff_hot
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - ss_cold
     - ff_hot
     - Limit
   * - Start error (``start_error_ps``)
     - 1179.3 ps
     - 1209.7 ps
     - at least 1000 ps
   * - Largest error over the last 20 cycles before the step (``lock_error_ps``)
     - 17.04 ps
     - 15.78 ps
     - at most 50 ps
   * - Last exit from ±50 ps (``settle_ns``)
     - 679.3 ns
     - 684.9 ns
     -
   * - Model against the transistors on the 1 ns step (``model_error_pct``)
     - 15.25 %
     - 11.27 %
     - at most 20 % (held at tt, ss_hot and ff_cold only)
   * - Spread of the five fractional positions' mean error (``position_spread_ps``)
     - 7.73 ps
     - 4.72 ps
     -
   * - Preset vctrl against the lock (``preset_vctrl_error_mv``)
     - −0.38 mV
     - −0.94 mV
     -
   * - CPU time
     - 3344 s
     - 3287 s
     -

.. code-block:: console

   signoff sim signoff/pll.toml loop --corner ss_cold
   signoff sim signoff/pll.toml loop --corner ff_hot

The loop locks at both corners, and the model agrees with the step within the 20 % that the three
sign-off corners hold. Both runs are of commit 950e6ae, the commit of that sign-off run, each in a
work tree of its own, with the 1.4 µs locking run followed by the 1 ns reference step that sign-off
uses. On commit 389b2c3, before the lvt ring
and the step, they locked to 20.47 and 16.50 ps, and with the former 1 µs run ss_cold locked to
28.6 ps on commit 13a0fcd. An earlier ss_cold run with a low-pass
filter on the DTC's mirror gate, since taken out, missed by far (156.7 ps), because the loop's
operating point left the filtered gate near 0 V and the DTC ran half again too fast. The ff_hot run
needs the bench's second clearing pulse, since the divider's first fb edge there sets the PFD again
just after the first one.
