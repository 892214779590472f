Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix. Figures are from
schematic runs of the block's own bench unless an entry says otherwise.

Ring oscillator
---------------

Gain too high
   Plain starving gave a 2:1 frequency swing across the control window. Always-on bypass devices
   (gate at the rail, L 0.5 um) beside the starvers set a floor current and bring the local gain near
   0.35 times f per volt at mid-window.

Bank ratio too high
   The switch and wiring load alone gave 6.4:1 between all-on and all-off. A 40 fF fixed MIM on each
   stage brings the span back near the plan.

Span wider than planned
   ff_cold runs 1.6 times and ss_hot 0.70 times the tt frequency, so tt needs about 3.8:1, not 3.4:1.
   The bands span 4.15:1 at tt, with a bank ratio near 3.5 because the lower gain leaves a window ratio
   of only 1.19.

Start-up at ss_hot
   The operating point did not converge at ss_hot with the divider as load, and a run started from an
   initial-condition kick stalled for minutes. The ring bench ramps its supply from 0 V in 0.5 ns.

Bias settling and the last time step
   The starving bias node settles with a time constant near 1.5 ns after a vctrl step, which skewed
   mid-window points by up to 1.5 %, so each step now settles for 8 ns. One ss_hot run stopped with
   "timestep too small" at its very end, so the stop time is now a whole number of steps with no source
   breakpoint near it.

Gain at the window ends
   The local gain falls to 0.02 to 0.07 f per volt from 0.5 to 0.7 V, where the nfet starver is below
   threshold, and to 0.10 to 0.21 f per volt above 1.1 V. The overlap row holds over the whole window,
   but the usable gain window is about 0.65 to 1.2 V. This is still open.

Closed loop
-----------

Mid-rail start
   At the operating point a three-stage ring sits at mid-rail, and so did the buffer, divider, DTC and
   PFD behind it. fb rose from mid-rail at the start of the first tt run, the PFD took it as an edge,
   and dn stayed high until the first reference edge, so the PFD later paired each fb edge with the
   wrong reference edge. The loop bench now starts one ring node low (.ic), which gives every stage a
   logic level at tt.

PFD left set at ss_hot and ff_cold
   At ss_hot and ff_cold the operating point needs true gmin stepping and leaves both PFD flops at
   mid-rail, and they resolve with dn set. The loop bench first runs 25 ns without reference to read the
   PFD state. Where dn is set it clears the PFD with one reference pulse at 2 ns, runs again, and starts
   the reference 1.3 ns before the first fb edge that finds the PFD clear.

CPU time of the transistor loop
   The loop has 817 MOSFETs and 4552 circuit equations. The first 20 ns took 63 s of transient time
   with the default sparse solver and 35 s with KLU, so a 2 us run would have exceeded 30 minutes.
   With KLU and device bypass the steady rate is about 1.3 s a nanosecond, and the run is 1.4 us long,
   because a 1.2 ns start error settles within 50 ps in about 200 ns at tt.

Charge pump
-----------

Amplifier input range
   No single input pair of the dummy-branch follower covers 0.5 V to vdd − 0.5 V, because pfet_01v8
   has a threshold near 1 V and nfet_01v8 near 0.6 V. The follower now has complementary
   nfet_01v8_lvt and pfet_01v8_lvt pairs with current outputs into a shared output cascode.

Follower error
   Without the cascode the follower was 9 mV off at 0.5 V (gain about 60), and charge leaked from the
   dummy branch into vout while both switches overlapped, which skewed the low end of the window against
   the high end by about 16 ps. With the cascode the error is under 1.6 mV.

Hold against a running pump
   Resistors alone could not hold vctrl against 30 uA (0.3 V across 10 kOhm). hold now also turns the
   output sources off at their gates, and the transmission gate to the divider was widened after its
   first version settled with a 1.2 us time constant.

Switching offset
   Break-before-make switch drive let the source nodes collapse, which gave 60 to 80 ps of static
   offset. The switches now hand over with overlap (NOR gates on the up side, NAND gates on the down
   side, each with a two-inverter delay), so each pair changes on the same edge type at turn-on and
   turn-off.

Static currents through the filter
   Driving up or down alone into the filter moves vctrl by Icp·R (0.36 V), so the pump bench measures
   its static currents with the output held at each window end.

PFD
---

Output skew
   Taking up straight from the flop's Q left upb, one inv_1 later, 63 ps behind at tt. Two inv_2 now
   form up, and upb comes from a nand2_1 with one input tied high, whose stacked pull-down matches the
   delay. The skew is 1 to 8 ps at the three corners.

Reset delay
   A clkdlybuf4s50_1 in the reset path (330 ps) would push the ss_hot overlap near 0.78 ns, above the
   0.75 ns that 2 % pump mismatch allows. A clkdlybuf4s25_1 gives 263 ps at tt and a 614 ps overlap at
   ss_hot.

Divider
-------

First cut failed above about 1.6 GHz at ss_hot
   The first cut counted 10 for 9 and 16 for 15. Each latch rail rose through an nfet to only
   vdd − Vth, the restoring inverters were slow, and fout and the modulus gate's restoring inverter
   were driven from that slow rising rail, so modout fell late and cell 0 added its extra period twice.
   The slave keepers are now at minimum length and the inverters have the pfet at 1.5 times the nfet,
   fout comes from the fast QB rail through two inverters, and m = p·modin is formed with p on the pass
   gates. The cell now counts 9 and 15 correctly up to 2.0 GHz at ss_hot.

DTC
---

Bottom-plate switches
   With plain nfet switches an idle bottom plate dipped below vss and forward-biased its junction on
   the first edge after turn-off. A transmission gate now sits between the starved node and each
   capacitor, with a pull-down on idle banks. As a result the code must change while ``in`` is high,
   after ``out`` has risen.

Memory of the previous code
   The leg mirror left saturation at a time that depended on the code, which kicked its bias and left
   about 1 LSB of memory. A tail clamp keeps the legs saturated until ``in`` falls, and 3.4 pF of
   decoupling holds the bias. The memory is now under 0.1 LSB.

Top codes short at ss_hot
   The bank did not recharge fully between edges (20 mV short), so the top codes were 3.5 LSB short.
   A 32 um pull-up driven from a buffered copy of ``in`` restores it.

Bowed transfer
   Lag through the switches bowed the transfer by up to 2.5 LSB. Pfet-heavy switches and a 1.6 pF fixed
   load straightened it, and the fixed load also sets the 1.7 to 2.0 ns delay at code 0.

Trim scan outlasting the input pulse
   At high span trims the slowest codes outlasted the 5 ns high half of the bench input. The scan
   stops at the first trim whose span reaches 1.4 ns.
