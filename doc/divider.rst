Multi-modulus divider
=====================

The divider counts the oscillator edges on ``fin`` and gives one rising edge on ``out`` every M input
periods. You set M = 8 + 4·p2 + 2·p1 + p0 (8 to 15) on the three modulus bits. It is a Vaucher chain of three divide-by-2/3
cells. Each cell is a two-state-bit counter of JK flip-flops in complementary pass-transistor logic
(CPL), derived from the divide-by-3 counter published in "Design of 1/3 and 1/5 frequency dividers
using a proposed JK flip-flop in complementary pass-transistor logic" (section 2.1, Table 1), with a
modulus input added. The schematic is ``circuits/divider.spice``.

.. list-table:: Ports of ``divider``
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - fin
     - input
     - Oscillator clock from the ring buffer, rail to rail, counted on its rising edges
   * - p0, p1, p2
     - input
     - Modulus bits from the modulus register, M = 8 + 4·p2 + 2·p1 + p0
   * - out
     - output
     - Divided clock, rises a fixed latency after an input edge and stays high for 4 input periods

The cell
--------

Divide by 3
~~~~~~~~~~~

Read row by row, Table 1 of the paper gives the states (QA QB) 00, 01, 10 and back to 00, with
KA = KB = 1, JA = QA + QB and JB = not(QA + QB) (equations 3 and 4 of section 2.1). The cell keeps this
sequence when it divides by 3 and leaves out state 00 when it divides by 2. The mode input is
m = p·modin, where modin comes from the next, slower cell.

.. list-table:: Transition table with the modulus input
   :header-rows: 1

   * - QA QB
     - m
     - Next QA QB
     - JA
     - KA
     - JB
     - KB
   * - 0 0
     - x
     - 0 1
     - 0
     - x
     - 1
     - x
   * - 0 1
     - x
     - 1 0
     - 1
     - x
     - x
     - 1
   * - 1 0
     - 0
     - 0 1
     - x
     - 1
     - 1
     - x
   * - 1 0
     - 1
     - 0 0
     - x
     - 1
     - 0
     - x
   * - 1 1
     - x
     - 0 0
     - x
     - 1
     - x
     - 1

State 11 is never reached in operation. It is sent to 00 so that the cell starts by itself.

Karnaugh maps
~~~~~~~~~~~~~

Rows are QA, columns are QB m in Gray order.

.. list-table:: JA
   :header-rows: 1
   :stub-columns: 1

   * - QA \\ QB m
     - 00
     - 01
     - 11
     - 10
   * - 0
     - 0
     - 0
     - 1
     - 1
   * - 1
     - x
     - x
     - x
     - x

.. list-table:: JB
   :header-rows: 1
   :stub-columns: 1

   * - QA \\ QB m
     - 00
     - 01
     - 11
     - 10
   * - 0
     - 1
     - 1
     - x
     - x
   * - 1
     - 1
     - 0
     - x
     - x

KA and KB are 1 in every cell where they are not a don't-care. The equations as built are:

* JA = QA + QB, KA = 1 (the paper's cover, taking the QA = 1 row as ones)
* JB = not(m·QA), KB = 1
* modout = modin·QA
* fout = QB

With m = 1, JB = not(QA) agrees with the paper's not(QA + QB) in every state where JB matters,
because J is a don't-care whenever Q = 1 and K = 1. The two-input form is used because the late
``modin`` then passes a single gate level.

CPL circuit
~~~~~~~~~~~

The JK flip-flop (``cpl_jkff``) follows the paper's structure of a 2:1 multiplexer followed by
storage. A CPL multiplexer selected by Q passes J while Q is low and not(K) while Q is high, on both
rails, so it forms the next state J·not(Q) + not(K)·Q. A master latch transparent while ``fin`` is low
and a slave latch transparent while it is high make the flip-flop rising-edge triggered. The slave is
clocked by ``fin`` itself and the master by a local inverter, so the two latches overlap only at the
rising edge, where the path back through the JK logic is longer than the overlap.

Each latch is a pair of nfet_01v8_lvt pass devices writing the two rails, two cross-coupled pfets as
level keepers and two restoring inverters. The pass devices bring a high level only to about
vdd − Vth. The keeper on the rising rail turns on as soon as the other rail falls and restores the
full level. The master keepers are 1.26/0.3 µm, weak enough to lose to the three series pass devices
(J gate, multiplexer, clock) that write the master, four counting the modulus gate. The slave is
written through one device, so its keepers are at minimum length for a faster rise.

Note that the low rail of an opaque latch is held only by its own capacitance against the leakage of
the pass device. A latch of the slowest cell holds for up to about 6 input periods (7.5 ns at
0.8 GHz). A run at ss_hot with a 0.4 GHz input still counted 15 right.

The cell gates are CPL as well, every one with nfet_01v8_lvt devices of W ≥ 0.42 µm:

* JA, a CPL OR of QA and QB
* JB, a CPL NAND of QA and m, where m is formed with p on the pass gates so that ``modin`` goes
  through one device
* modout, a CPL AND of modin and QA with keepers and restoring inverters, because it drives the next
  faster cell
* fout, two inverters from the QB rail of the slave, which rises early because its own latch rail
  falls through the pass device

The inverters have a pfet 1.5 times the nfet, which lowers their threshold for the pass high level.
Cross-coupled pfet keepers also hold the two mux outputs of each flip-flop, JA, JB and m at the rails, because wire coupling could flip these pass levels a threshold below vdd. A cell holds 80 devices, 32 of them lvt pass devices.

The chain
---------

Cell 0 is clocked by ``fin``, cell 1 by fout of cell 0 and cell 2 by fout of cell 1. The modout of each
cell drives modin of the faster cell, and modin of cell 2 is tied high. ``out`` is QB of cell 2
through a two-stage buffer sized for the DTC input.

Each cell divides by 2 except in the one output cycle of its own in which modin is high, when it
divides by 2 + p. Cell i swallows one period of its own input, which is 2^i input periods of the
divider, so the modulus is 8 + 4·p2 + 2·p1 + p0. The out pulse is cell 2 in state 01, during which
cells 0 and 1 divide by 2, so it is always 4 input periods wide.

Capturing p
-----------

Each bit of p is captured by the B flip-flop of its own cell, on the one edge per division cycle at
which that cell is in state 10 with modin high. Counted in input edges after the edge that launches
``out`` (edge 0):

.. list-table:: Capture edges
   :header-rows: 1

   * - Bit
     - Captured at edge
     - Sets
   * - p0
     - 8
     - one extra input period
   * - p1
     - 8 + p0
     - two extra input periods
   * - p2
     - 8 + p0 + 2·p1
     - four extra input periods

All three captures fall in the same cycle, after edge 8, so the p written after a rising edge of
``out`` sets the count of the cycle that this edge begins (the one ending at the next rising edge of
``out``). The last capture is at most the edge that launches the next ``out``, so you may change p
at any time from the rising edge of ``out`` until 8 input periods less the latency from ``fin`` to
``out`` less the setup time. A change inside the captures of one cycle can give that cycle a
modulus mixed from the old and new bits.

Modulus register
~~~~~~~~~~~~~~~~

p is loaded by the modulus register (``circuits/modulus_register.spice``) on the rising edge of
``out``, so it changes one clock-to-output delay after that edge whatever the DTC code. The fractional
logic writes the register's inputs one fb cycle ahead, with the modulus of the cycle that the next
rising edge of ``out`` begins. The register holds three kit dfxtp_2 flip-flops, sized for the p pin's
gates and drawn wire (about 25 fF), behind one clkbuf_1, so ``out``, which also drives the DTC,
carries one gate input more. In ``pll_analog`` the register sits beside the divider.

.. list-table:: Ports of ``modulus_register``
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - clk
     - input
     - ``out`` of the divider, d is loaded on its rising edge
   * - d0, d1, d2
     - input
     - Modulus bits for the cycle that the next rising edge of ``out`` begins, from kit drivers
   * - q0, q1, q2
     - output
     - Modulus bits to p0, p1 and p2 of the divider

Window at 1.35 GHz
~~~~~~~~~~~~~~~~~~

The window is counted in input periods, so it is narrowest at the highest input rate, the 1.35 GHz of
the divider bench. Row divider_p_margin requires the latest safe change to come at least 1 ns after
the register's change at every corner.

.. list-table:: Modulus window at 1.35 GHz (extracted divider, register schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - Latest safe p change after out rises (ns)
     - 4.58
     - 4.21
     - 4.85
     - 4.30
     - 4.76
   * - Register's latest p change after out rises (ns)
     - 0.39
     - 0.51
     - 0.30
     - 0.57
     - 0.32
   * - Margin (ns)
     - 4.19
     - 3.69
     - 4.54
     - 3.73
     - 4.44
   * - Bench CPU time (s)
     - 120
     - 140
     - 165
     - 140
     - 124

The figures come from the p_window bench (``signoff sim signoff/pll.toml p_window --corner <corner>``,
one run at each of the five corners, on commit b33ee9e), with the divider's extracted layout
(capacitance only) and the register's schematic. Other simulations shared the machine, which sets
most of the CPU time. The bench works as follows.

* Latest safe change. p is driven through kit inverters as in the divider bench and changed a time
  tau after the rising edge of ``out``. One run holds three changes, each in its own cycle with a
  settling cycle before the next: 9 to 8 (p0 falling alone), 8 to 15 and 15 to 8. A tau is safe when
  every cycle counts right. tau is bisected between 0 and 6 ns in six runs (94 ps), and the figure is
  the earliest crossing of vdd/2 at a p pin in the latest safe run, counted from the crossing of
  ``out``.
* Register. The register drives the p pins, and its inputs change 4 ns after the rising edge of
  ``out`` before the one that loads them (8, 15, 8, 9 after 9). Every cycle must count right, and
  the figure is the latest crossing of vdd/2 at any p pin after the crossing of ``out``.

At every corner the window now closes as the capture table predicts. Until commit b33ee9e the modulus gate's
xmod_2 held m at p, not at vss, and at ss_cold a rising p0 then lifted m of cell 0 to about 0.65 V
before p_n fell, so a change from 8 to 15 counted 16 or 17 when p rose 1.41 to 3.0 ns after ``out``
and the margin was 0.71 ns (see the design notes, Divider). With xmod_2's source on vss the same
logic holds, p no longer drives m, and the margin at ss_cold is 3.73 ns.

Layout
------

``layout/divider.py`` draws the block with gdstk. The three cells are stacked, the output buffer sits
above them, and metal3 straps on the left carry vdd and vss to the metal2 buses of every row. Each cell
has two rows of devices facing one channel of metal2 tracks. The lower row reaches the tracks through
metal1 columns and the upper row, which is mirrored, through a via band and metal3 columns, so the two
rows never compete for a column. Within a row the devices stand in n and p groups, one finger each
(fingers of at most 6 µm), gate contacts toward the channel and every device ending at the row's top,
with a tap strip and a metal1 rail under each group. Pass devices carry the lvtn implant in runs. Each
net has one track, placed nearest the row that holds most of its terminals, shortest spans first.
Port nets run on to via2 pads right of the rows, and metal3 columns with metal4 jogs join the cells.

.. list-table:: Layout
   :header-rows: 1

   * - Item
     - Value
   * - Size
     - 85.6 × 108.4 µm (9,267 µm² as signoff measures it)
   * - Lower row
     - ffa, the J gates, the clock inverter, the modulus gate and their keepers (1.5 µm a device)
   * - Upper row
     - ffb, the modout gate and inverters, the output inverters (1.95 µm a device, the metal3 pitch)
   * - Layers
     - li and metal1 at the devices, metal2 tracks, metal3 columns and straps, metal4 jogs and pins

The extracted wiring (``signoff extract signoff/divider.toml divider``, capacitance only, reported by
``layout/wiring.py``) is well above the 1 to 3 fF that the first sizing assumed:

.. list-table:: Extracted wiring capacitance by node class
   :header-rows: 1

   * - Class
     - Mean (fF)
     - Largest (fF)
   * - Clocks (fin, f1 to f3, clk_n)
     - 18.4
     - 21.2
   * - Flip-flop outputs
     - 22.3
     - 24.1
   * - Latch nodes
     - 5.9
     - 8.5
   * - Mux outputs
     - 6.4
     - 8.0
   * - J gate, m and modout nodes
     - 12.5
     - 18.4
   * - Modulus lines
     - 11.3
     - 21.2

Every width in the cells is therefore three times the first sizing, and keepers were added (see
the design notes, Divider layout). On the extracted netlist the divider bench counts all eight moduli
at 1.35 GHz at tt, ss_hot and ff_cold (``signoff run signoff/divider.toml``, SIGNOFF PASS). Its sweep
(``python3 -m pll.benches.divider --sweep``, 25 MHz steps) counts right up to 1.450 GHz at ss_hot and
misses at 1.475 GHz, against 1.875 GHz for the schematic with its wire estimates, so the drawn divider
has 7 % of speed margin at the binding corner (``signoff sim`` at ss_hot on commit b33ee9e, with
xmod_2 on vss; the drawing reached 1.350 GHz before). The out pulse is 2.97, 2.91 and 2.97 ns at tt, ss_hot and
ff_cold and rises 0.84 to 0.86, 1.16 to 1.25 and 0.64 to 0.66 ns after the fin edge that launches it,
which the DTC's timing rule (design review L3) accepts: the DTC loads its code on its own output edge,
and the dtc_timing bench on the extracted divider keeps 0.652 ns from output rise to input fall at
1.2 GHz at ss_hot (``signoff sim`` at ss_hot on commit a6867a7, with the modulus register on out). The divider draws 2.97 mW at 1.35 GHz at tt.

Measured figures
----------------

The figures below are from the schematic with wire estimates, before the layout and the resizing. The bench run is
``signoff sim build/dev/divider.toml divider --corner <corner>``: 1.35 GHz input through a 100 Ω
source and a kit inverter, out loaded by 5 fF and a kit inverter, p changed through kit inverters
1.5 ns after each rising edge of ``out``, 30 output cycles (every modulus three times, then
8, 15, 9, 14, 8, 13).

.. list-table:: Divider bench (schematic)
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - moduli_counted (of 8)
     - 8
     - 8
     - 8
   * - Narrowest out pulse (ns)
     - 2.96
     - 2.98
     - 2.98
   * - Divider power at 1.35 GHz (mW)
     - 0.56
     - 0.59
     - 0.64
   * - Bench CPU time (s)
     - 64 to 68
     - 70 to 81
     - 75 to 163

Power at 1.35 GHz bounds the 3 mW budget at 1.2 GHz. The CPU time of a run varies with the load of
the machine, so two runs each are given.

The test ``tests/test_divide_by_3.py`` runs the cell alone in divide-by-3 mode at tt (1 GHz
input), samples QA and QB before each input edge and finds 00, 01, 10 repeating, the sequence of
Table 1. Short separate runs at ss_hot counted moduli 9 and 15 right for a few output cycles at
1.6, 1.8 and 2.0 GHz input, so you can expect about 50 % speed margin at the binding corner. These
runs are not part of the bench.

Porting note
------------

The published divider was designed for 65 nm at 0.7 V. None of its figures is a target here, and the
following was changed for SKY130 at 1.8 V.

* Supply. At 1.71 to 1.89 V the pass devices see a large gate drive, so the CPL gates are fast
  enough for 1.35 GHz at ss_hot with three or four series devices. A pass device still loses a
  threshold voltage and its body effect from the high level, which the keepers restore.
* Low-threshold pass devices. Every pass device is nfet_01v8_lvt, which loses less of the high
  level and conducts harder than the standard nfet. The kit has no lvt model under W = 0.42 µm, which
  sets the smallest pass device.
* Restoring stages. A pass high level near vdd − Vth would leave the next inverter's pfet partly on,
  costing speed and static current. Cross-coupled pfet keepers restore every latch and modout node,
  and inverters restore each rail before it drives further pass networks. The flip-flop is
  master-slave so that it is edge triggered at any input rate.
* Modulus control. The published counters divide by a fixed 3 or 5. Here the mode input m = p·modin
  enters the Karnaugh map of JB, the cell divides by 2 with m low, and modin and modout join three
  cells into a Vaucher chain for moduli 8 to 15, with p captured inside at a fixed edge of each
  cycle.
