Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix. Figures are from
schematic runs of the block's own bench unless an entry says otherwise.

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
