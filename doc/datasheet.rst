runfabricclock datasheet
========================

runfabricclock is a fractional-N clock generator for the fabric of a network-on-chip switch, in
SKY130 at 1.8 V ±5 % from −40 to 125 °C. It multiplies a 100 MHz reference to any rate from 0.8 to
1.2 GHz, so the fabric can run at the rate that its traffic and supply allow. A three-stage
current-starved ring oscillator is locked by a charge-pump loop. The feedback passes through a
multi-modulus divider of complementary pass-transistor (CPL) JK flip-flop cells and a 7-bit
digital-to-time converter (DTC). A first-order accumulator swings the modulus between N and N+1,
and the DTC delays each divider edge by the accumulator's residue, so the phase detector sees almost
no fractional error. A sign-LMS loop keeps the DTC gain equal to one oscillator period.

The IP has two parts. ``pll_analog`` (``circuits/pll_analog.spice``) is the analog top, a SPICE
netlist of transistors and kit cells. ``pll_ctrl`` (``rtl/pll_ctrl.sv``) is synthesisable
SystemVerilog that runs on the reference and on the feedback clock.

Features
--------

* 100 MHz reference, output from 0.8 to 1.2 GHz in steps of 100 MHz / 65536 (1.53 kHz)
* Integer part N from 8 to 12 and a 16-bit fractional word F
* Divider of three divide-by-2/3 CPL JK cells, moduli 8 to 15, drawn and signed off on its extracted
  layout
* DTC cancellation of the fractional error, with a 4-bit span trim and a code register loaded on the
  DTC's own output edge
* Sign-LMS calibration of the DTC gain, with a trimmed bang-bang phase detector (bbpd) centred on the
  loop's lock point
* Band search over 16 ring bands by counting, lock and loss-of-lock detection, a feedback watchdog
* A 16-bit register port on the reference clock, and a ``locked`` output on which you gate the
  fabric's clock

Block diagram
-------------

.. code-block:: text

                                       pll_analog
   +------------------------------------------------------------------------------------+
   |         +-----+ up, dn +-------------+ vctrl +----------+    +-------------+  fout |
   | ref -+->| pfd |------->| charge_pump |--+--->| ring_osc |--->| ring_buffer |---+---|--> clk
   |      |  +-----+        +-------------+  |    +----------+    +-------------+   |   |
   |      |     ^ fb         ^ hold, hsel  loop_filter   ^ b3..b0                   v   |
   |      |  +------+                                              +----------------+   |
   |      +->| bbpd |--> sign_out                       p2..p0 --> |  divider 8..15 |   |
   |         +------+                                              | 3 x div23_cell |   |
   |            ^ fb, t5..t0                                       +----------------+   |
   |            |                                                           | div_out   |
   |            +------ fb <------------- +-----+ <-------------------------+           |
   |                   |                  | dtc | <-- c6..c0, s3..s0                    |
   |                   +--> fb_out        +-----+                                       |
   | bias (beta multiplier) feeds the charge pump and the dtc                           |
   +------------------------------------------------------------------------------------+
        ^ ref           | fb_out, sign_out              ^ b, hold, hsel, p, c, s, t
        |               v                               |
   +------------------------------------------------------------------------------------+
   | pll_ctrl   ref_clk domain: regs, sequencer, band_search, lock_detect               |
   |            fb domain: fracn (accumulator, DTC code), lms (gain, bbpd centring)     |
   +------------------------------------------------------------------------------------+
        ^ ref_clk, rst_n, addr, wdata, we                      rdata, locked, cal_fail v

The output clock ``clk`` is the ring buffer's output through a kit clock buffer
(sky130_fd_sc_hd__clkbuf_4), so it runs at the output rate itself. The logic takes the feedback
clock from ``fb_out`` and the bbpd decision from ``sign_out``.

.. list-table:: Blocks of ``pll_analog``
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Circuit
   * - ring_osc
     - Three current-starved inverters at minimum length, a degenerated nfet_01v8_lvt transconductor
       from vctrl, and a 4-bit binary cap_mim_m3_1 bank on each stage (16 bands). Each bank
       capacitor is switched onto the stage output by an lvt transmission gate, and its plate is held
       at vss while its band is off. Control window 0.5 V to vdd − 0.5 V.
   * - ring_buffer
     - Inverter chain, tapered by three, to rail-to-rail edges for the divider and the clock output
   * - divider
     - Vaucher chain of three divide-by-2/3 cells, each a counter of two CPL JK flip-flops with
       nfet_01v8_lvt pass devices, restoring inverters and level keepers (see the porting note)
   * - dtc
     - Inverter starved from the bias into a switched cap_mim_m3_1 load (four binary banks of 1 to 8
       units and seven thermometer banks of 16 units), a restoring inverter and a buffer. The code is
       registered on the DTC's own output edge, and a missed edge clears the register.
   * - bbpd
     - Kit flip-flop (sky130_fd_sc_hd__dfxtp_1) sampling the delayed ref on the delayed fb, with a
       6-bit RC trim of the ref delay
   * - pfd
     - Two kit reset flip-flops (sky130_fd_sc_hd__dfrtp_1) and a NAND with a kit delay cell in the reset
   * - charge_pump
     - Current steering, four units (about 40 µA), a replica branch servoed to vout, a rail-to-rail
       unity-gain buffer on the dummy branch, and a resistor string that holds vctrl at vdd/3 or
       2 vdd/3 while hold is high
   * - loop_filter
     - 12 kΩ high-po resistor in series with 33 pF, and 2.2 pF in parallel, both capacitors MIM
   * - bias
     - Beta multiplier with a start-up branch, 10 µA outputs

Frequency plan
--------------

The output rate is f = (N + F/65536) × 100 MHz. Each feedback cycle the accumulator adds F, and its
carry c sets the modulus M = N + c, so the divider counts from 8 to 13 in use. The divider accepts
M = 8 + 4·p2 + 2·p1 + p0 from 8 to 15. Settings above 1.2 GHz (N = 12 with F ≠ 0) are refused by the
registers.

Pins
----

``pll_analog``
~~~~~~~~~~~~~~

Every digital input passes through a kit inverter pair (inv_1, then inv_2) inside ``pll_analog``, so
you can drive it from any standard cell.

.. list-table:: Pins of ``pll_analog``
   :header-rows: 1
   :widths: 16 10 16 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdd, vss
     - supply
     - analog
     - 1.71 to 1.89 V
   * - ref
     - input
     - reference
     - 100 MHz reference clock, rail to rail
   * - b3 … b0
     - input
     - ref_clk
     - Ring band, 0 the fastest and 15 the slowest
   * - hold, hsel
     - input
     - ref_clk
     - While hold is high the pump's sources are off and vctrl is held at vdd/3 (hsel low) or
       2 vdd/3 (hsel high)
   * - p2 … p0
     - input
     - fb
     - Modulus, M = 8 + 4·p2 + 2·p1 + p0, taken by the modulus register on the divider's out edge for the count it begins
   * - c6 … c0
     - input
     - fb
     - DTC code, loaded on the DTC's output edge for the edge after
   * - s3 … s0
     - input
     - ref_clk
     - DTC span trim, 0 for the shortest span
   * - t5 … t0
     - input
     - fb
     - bbpd trim of the ref delay
   * - clk
     - output
     - output clock
     - Output clock at (N + F/65536) × 100 MHz once locked, from a clkbuf_4
   * - fb_out
     - output
     - fb
     - Feedback clock (the DTC output) for ``pll_ctrl``, from a buf_2
   * - sign_out
     - output
     - fb
     - bbpd decision for ``pll_ctrl``, from a buf_1

``pll_ctrl``
~~~~~~~~~~~~

.. list-table:: Ports of ``pll_ctrl``
   :header-rows: 1
   :widths: 16 10 12 62

   * - Port
     - Direction
     - Domain
     - Description
   * - ref_clk
     - input
     - ref_clk
     - 100 MHz reference, the same clock as ``ref``
   * - fb
     - input
     - fb
     - Feedback clock from ``fb_out``
   * - rst_n
     - input
     - asynchronous
     - Active-low reset. It is released in each domain through two flops on that domain's clock, so
       the fb domain leaves reset only once fb has run two edges.
   * - sign
     - input
     - fb
     - bbpd decision from ``sign_out``, captured on the falling edge of fb
   * - addr[3:0], wdata[15:0], we
     - input
     - ref_clk
     - Register write port, sampled on the rising edge of ref_clk
   * - rdata[15:0]
     - output
     - ref_clk
     - Register read data, combinational from addr
   * - band[3:0]
     - output
     - ref_clk
     - To b3 … b0
   * - hold, hsel
     - output
     - ref_clk
     - To hold and hsel
   * - p[2:0]
     - output
     - fb
     - To p2 … p0
   * - code[6:0]
     - output
     - fb
     - To c6 … c0, one fb cycle ahead of the edge it delays. It is forced to 0 from the ref domain
       while hold is high and until the loop closes.
   * - span_trim[3:0]
     - output
     - ref_clk
     - To s3 … s0. Held at 0, the shortest span, while band search runs, so the DTC passes code 0
       at the fastest trial bands.
   * - bbpd_trim[5:0]
     - output
     - fb
     - To t5 … t0
   * - locked
     - output
     - ref_clk
     - High while the programmed word is in use and locked (STATUS bit 0). Gate the fabric's clock on it.
   * - cal_fail
     - output
     - ref_clk
     - The DTC gain has sat near a limit (STATUS bit 1)

Registers
---------

Registers are 16 bits wide on the synchronous port above. A write takes effect on the rising edge of
ref_clk that sees ``we``, and a read returns the addressed register combinationally. GAIN,
BBPD_TRIM, ACTIVE_N, ACTIVE_F and cal_fail are copied from the fb domain through a handshake, so they
lag the feedback logic by a few cycles of each clock. Addresses 11 to 15 read 0.

.. list-table:: Register map
   :header-rows: 1
   :widths: 6 13 9 9 9 54

   * - Addr
     - Register
     - Field
     - Reset
     - Access
     - Meaning
   * - 0
     - CONTROL
     - [0] LOAD
     - 0
     - W, reads 0
     - Applies the staged N and F together. Refused, with the write error set, when the staged
       N is 12 and the staged F is not 0.
   * -
     -
     - [1] START
     - 0
     - RW
     - Runs the sequencer. Writing 0 returns it to idle.
   * -
     -
     - [2] PRESET
     - 0
     - RW
     - With START, goes straight to run from the BAND, GAIN, BBPD_TRIM and SPAN_TRIM presets
   * -
     -
     - [3] CAL_OFF
     - 0
     - RW
     - Freezes the LMS and the bbpd centring
   * - 1
     - N
     - [3:0]
     - 10
     - RW
     - Staged integer part. A write of any value outside 8 to 12 is refused and sets the write error.
   * - 2
     - F
     - [15:0]
     - 0
     - RW
     - Staged fractional word
   * - 3
     - BAND
     - [3:0]
     - 8
     - W preset, R in use
     - Write sets the preset band. Read returns the band in use.
   * - 4
     - GAIN
     - [15:0]
     - 0x8000
     - W preset, R in use
     - DTC gain in codes per oscillator period, 7 integer and 9 fractional bits (64.0 after reset).
       Write sets the preset. Read returns bits 16:1 of the 7.10 word in use, which is capped at 127.0.
   * - 5
     - MU
     - [3:0], [7:4]
     - 10, 5
     - RW
     - Exponents of the fine and the coarse LMS step, 2\ :sup:`−MU` codes. Values above 10 act as 10.
       The coarse step serves the first 4096 updates of a calibration.
   * - 6
     - BBPD_TRIM
     - [5:0]
     - 32
     - W preset, R in use
     - Write sets the preset trim. Read returns the trim code in use, which the centring loop dithers
       between two neighbouring codes.
   * - 7
     - SPAN_TRIM
     - [3:0]
     - 0
     - W preset, R in use
     - Write sets the preset span trim. Read returns the trim in use, which the sequencer steps one
       way only during calibration while the gain lies under 40 or over 126 x 8 / (N + 1), and in
       run one step at a time, with the gain rescaled, whenever the gain leaves 64.0 to
       126 x 8 / (N + 1) as the die's temperature moves.
   * - 8
     - STATUS
     - [0] locked
     - 0
     - R
     - As the ``locked`` output
   * -
     -
     - [1] cal_fail
     - 0
     - R
     - As the ``cal_fail`` output, see Calibration failure
   * -
     -
     - [2] write error
     - 0
     - R, write 1 to clear
     - A write of N or a LOAD was refused
   * -
     -
     - [3] watchdog
     - 0
     - R, write 1 to clear
     - The fb count stopped for 16 reference cycles, and band search was restarted
   * -
     -
     - [4] internal lock
     - 0
     - R
     - The lock detector's flag, which the sequencer uses
   * -
     -
     - [5] search failed
     - 0
     - R, write 1 to clear
     - No band bracketed the target, so the nearest band was kept
   * -
     -
     - [11:8] state
     - 0
     - R
     - Sequencer state, see below
   * - 9
     - ACTIVE_N
     - [3:0]
     - 10
     - R
     - N in use in the fb domain
   * - 10
     - ACTIVE_F
     - [15:0]
     - 0
     - R
     - F in use in the fb domain

.. list-table:: Sequencer states (STATUS[11:8])
   :header-rows: 1
   :widths: 8 14 78

   * - Value
     - State
     - What happens
   * - 0
     - IDLE
     - START low. hold is high, the code is 0 and the presets are followed.
   * - 1
     - BIAS
     - 128 reference cycles for the bias to settle, then the word to search for is chosen
   * - 2
     - SEARCH
     - Band search with hold high, each band counted at both hold levels
   * - 3
     - CLOSE
     - hold low and the code live, 32 reference cycles
   * - 4
     - LOCK_WAIT
     - Waits for the internal lock, or searches again after 32 windows of 256 cycles
   * - 5
     - CENTRE
     - The bbpd trim is centred on the lock point for 8 windows
   * - 6
     - CALIBRATE
     - Sign-LMS from the coarse step, 32 windows at the span trim it keeps. A gain at the cap
       raises the trim at the end of its window.
   * - 7
     - RUN
     - The programmed word runs, with the LMS at its fine step and the bbpd centring running. The
       span trim walks one step, with the gain rescaled by the leg-unit ratio, when the gain leaves
       64.0 to 126 x 8 / (N + 1); the walk and the centring then rest for four windows
   * - 8
     - RATE
     - The gain word is rescaled by the period ratio, the new word is compared with the old one in a
       registered step, and the new pair is sent to the fb domain
   * - 9
     - SLEW
     - The loop slews to a new rate within its present band, or searches again after 16 windows

Programming
-----------

Start-up
~~~~~~~~

#. Hold ``rst_n`` low until the supply and the reference are stable, then release it. ``pll_ctrl``
   then idles with hold high and the DTC code at 0.
#. Write N (address 1) and F (address 2).
#. Write CONTROL = 0x0003 (LOAD and START).
#. Wait for ``locked`` (or STATUS bit 0). Keep the fabric's clock gated until it rises.

After START the sequencer waits 128 reference cycles for the bias, searches the bands, closes the
loop and waits for lock. It then centres the bbpd trim,
calibrates the DTC gain from the GAIN preset with the coarse step, picks the span trim from the
calibrated gain, and enters run. ``locked`` rises
once the programmed word is in use and the internal lock has held for four windows of 256
reference cycles. In the logic bench's cold start at 1.02 GHz and tt (model, see Plots) this takes
about 200 µs, nine span trim steps up from trim 0 included. Every START from idle calibrates again,
while a rate change keeps the calibrated gain and rescales it.

Band search counts feedback edges against 256 reference cycles with hold high, once with vctrl at
vdd/3 and once at 2 vdd/3, after 32 cycles of settling each. A band whose two counts bracket the
target is kept, and of two such bands the one that centres the target better. A binary search over
the four band bits is followed by a count of the two bands at the boundary it found, where not yet
counted, so a search counts up to six bands. When no band brackets the target, the nearest is kept
and STATUS bit 5 is set.

A near-integer word (F or 65536 − F below 1800) is first calibrated at F = 0x9E37 beside it (on
N = 11 when N is 12), because at such a word the loop itself tracks out most of the phase error that
the bbpd sees. The sequencer then rescales the gain, moves to the programmed word and searches the
bands again. At the programmed word the LMS keeps running on the residue passed through a
high-pass at the loop bandwidth, so the gain follows temperature and supply. In run the bbpd
centring keeps running, and the span trim walks when the gain reaches either end of its range, so a
die calibrated at one end of the temperature range keeps every fb edge at the other (Design review,
W1 to W3). A walk step crosses into the fb domain with the gain in one shadow word and takes effect
on one fb edge. It moves the DTC's code-0 delay by the step's ratio, a phase step of 0.1 to 0.4 ns
on fb that the loop takes out over a few of its time constants; no fb edge is lost and ``locked``
stays high (logic bench case test_dtc_temperature_drift, model DTC).

What the clock output does
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring runs whenever the supply is up, so ``clk`` is never stopped. Note that it is not at the
programmed rate until ``locked`` is high:

* In idle it runs in the preset band (BAND, 8 after reset) with vctrl held at vdd/3.
* During band search it runs at the trial bands' frequencies, about 0.35 to 2.7 GHz over the
  corners, which reaches well above the highest rate.
* During lock wait, centring and calibration it runs near the word in use. For a near-integer word
  that is the calibration word, (N + 0.618) × 100 MHz (11.618 × 100 MHz when N is 12), not the
  programmed rate.
* In run it runs at the programmed rate.

While hold is high the pump's hold string draws about 4 mA (1.8 V across 450 Ω) on top of the
analog power in the results below.

Rate change
~~~~~~~~~~~

#. Write N and F. They are only staged, so the order does not matter and the output does not move.
#. Write CONTROL = 0x0003 (LOAD and START).
#. Wait for ``locked``.

``locked`` falls in the reference cycle after the LOAD. The pair crosses into the fb domain through
a shadow register, and the gain word is rescaled by the ratio of the old word to the new. When the
new word lies within 2 % of the old one and inside the bracket that band search measured for the
present band, the loop slews there in its band. Otherwise, or when lock has not returned within 16
windows, band search runs again and the output runs at trial frequencies meanwhile.

Note that every write of CONTROL sets START, PRESET and CAL_OFF from its data. A write of LOAD alone
(0x0001) clears START and returns the sequencer to idle, so always write LOAD together with START.

Refused settings
~~~~~~~~~~~~~~~~

A write of N outside 8 to 12 is refused. A LOAD whose staged N is 12 with a staged F other than 0
(above 1.2 GHz) is refused, and the whole CONTROL write is then ignored, START included. Either sets
STATUS bit 2 and changes nothing else. Write 0x0004 to STATUS to clear it.

Loss of lock and the watchdog
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock detector keeps one running difference between the fb and ref edge counts. Lock is declared
when it has stayed within one count of its starting value over four successive windows of 256
reference cycles, and lost as soon as it moves more than two counts from its value at lock, so a
steady 0.3 % frequency error drops lock within four windows. A loss in run lowers ``locked`` and
starts band search again.

When the fb count stops for 16 reference cycles the code is forced to 0, STATUS bit 3 is set and
band search starts again. This recovers from a DTC code whose delay outlasts the divider pulse.

Calibration failure
~~~~~~~~~~~~~~~~~~~

``cal_fail`` is judged once every 1024 LMS updates. It is set when the gain word lay within one
coarse step of 0 or 127.0 on at least 768 of them, and cleared by a later window that does not, or
by the next coarse calibration. The loop stays locked, but the fractional error is then not
cancelled and the fractional spur is not held to its limit. The LMS holds while F = 0.

Test starts
~~~~~~~~~~~

PRESET with START (CONTROL = 0x0006) skips the bias wait, band search and calibration, and enters
run from the BAND, GAIN, BBPD_TRIM and SPAN_TRIM presets with the LMS at its fine step. It serves the
transistor loop bench, which presets vctrl as well. If lock is not seen within 32 windows, band
search runs. CAL_OFF freezes the LMS and the bbpd centring, so the gain and the trim keep their
presets. Neither is needed in normal operation.

Electrical characteristics
--------------------------

Conditions
~~~~~~~~~~

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 1.71 to 1.89 V
     - 1.8 V ±5 %
   * - Temperature
     - −40 to 125 °C
     -
   * - Reference
     - 100 MHz
     - Rail to rail
   * - Output rate
     - 0.8 to 1.2 GHz
     - (N + F/65536) × 100 MHz
   * - N
     - 8 to 12
     - F must be 0 when N is 12
   * - F
     - 0 to 65535
     -

.. list-table:: Sign-off corners
   :header-rows: 1
   :widths: 14 14 14 18 40

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 °C
     - typical
   * - ss_hot
     - slow
     - 1.71 V
     - 125 °C
     - high
   * - ff_cold
     - fast
     - 1.89 V
     - −40 °C
     - low
   * - ss_cold
     - slow
     - 1.71 V
     - −40 °C
     - high
   * - ff_hot
     - fast
     - 1.89 V
     - 125 °C
     - low

Every block row and model row is signed off at all five corners, and the transistor loop's rows
(lock_start, lock_typical, lock_corners and model_agreement) at tt, ss_hot and ff_cold, because a
transistor loop took 45 to 70 CPU minutes a corner in CI-11 (2,687 s at ss_hot, 3,658 s at tt and
4,214 s at ff_cold).

Runs
~~~~

Every figure below names its run and its source. *Schematic* means transistors with junction areas
and estimated wire loads. *Extracted* means the divider's extracted layout (capacitance only), the one
block drawn so far, with every other block as schematic. *Model* means the phase-domain loop model,
whose parameters come from the block benches of the same run at the same corner.

.. list-table:: Runs named in this datasheet
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - CI-11
     - ``.ci/run`` on a clean clone of commit ca1974d, extracted divider (84.3 minutes on eight
       cores, 9.8 CPU-hours with 34,865 s user and 335 s system). It exited 0. The divider's
       configuration gave SIGNOFF PASS, with DRC, LVS, extraction and divider_moduli at tt, ss_hot
       and ff_cold met and its layout fault (the divider's rail vias) caught. The loop's
       configuration gave SIGNOFF OPEN. It met 47 of its 52 spec items, the other five stand in the
       pending list, and its three planted faults (ring bank, filter resistor and LMS sign) were
       caught. Its model signs each device's part of the ring noise by its transfer, and every
       block and transistor-loop row reads as in CI-10 to the last digit.
   * - SIM-N
     - ``signoff sim signoff/pll.toml model -j 5`` outside CI on commit 5afae5a, which reads the bias
       transients' frequency with the ring bench's ``edges.frequency`` in place of a fit, schematic
       blocks and extracted divider. Only the transient shifts and the two shift errors differ from
       CI-11's, by at most 0.19 points (vbn at ss_hot, 11.45 against 11.26 %)
   * - CI-10
     - ``.ci/run`` on a clean clone of commit 1e932d4, extracted divider (81.1 minutes on eight
       cores, 9.0 CPU-hours with 32,219 s user and 328 s system). It exited 0. The divider's
       configuration gave SIGNOFF PASS, with DRC, LVS, extraction and divider_moduli at tt, ss_hot
       and ff_cold met and its layout fault (the divider's rail vias) caught. The loop's
       configuration gave SIGNOFF OPEN. It met 47 of its 50 spec items, the other three stand in the
       pending list, and its three planted faults (ring bank, filter resistor and LMS sign) were
       caught.
   * - CI-9
     - ``.ci/run`` on a clean clone of commit 950e6ae, extracted divider (87.8 minutes on eight
       cores, 9.9 CPU-hours with 35,408 s user and 357 s system). It exited 0. The divider's
       configuration gave SIGNOFF PASS, with DRC, LVS, extraction and divider_moduli at tt, ss_hot
       and ff_cold met and its layout fault (the divider's rail vias) caught. The loop's
       configuration gave SIGNOFF OPEN. It met 46 of its 50 spec items, the other four stand in the
       pending list, and its three planted faults (ring bank, filter resistor and LMS sign) were
       caught.
   * - CI-6
     - ``.ci/run`` on a clean clone of commit 13a0fcd with the five-corner limits, extracted divider
       (74.5 minutes on eight cores, 391.5 CPU minutes user). It exited 2, with SIGNOFF PASS for the
       divider's configuration and SIGNOFF FAIL for the loop's, which met 32 of its 39 spec items.
   * - SIM-T
     - ``signoff sim signoff/pll.toml dtc_timing --corner ss_hot --samples 0 -j 1`` outside CI on
       commit 1f897d7, whose circuits are those of CI-6, extracted divider
   * - SIM-D
     - ``signoff sim signoff/pll.toml BENCH --corner CORNER`` outside CI on commit b33ee9e, whose
       divider has the modulus gate's xmod_2 on vss: the p_window bench at all five corners, the
       divider bench at ss_cold, the dtc_timing bench at ss_hot, and the divider bench's ``--sweep``
       at ss_hot, extracted divider
   * - SIM-C
     - ``signoff sim signoff/pll.toml loop --corner ss_cold`` and ``--corner ff_hot`` outside CI on
       commit 950e6ae, extracted divider
   * - SIM-F
     - ``signoff sim signoff/pll.toml flow`` outside CI on the circuits and logic of commit 950e6ae with
       fb's high time in ``flow/constraint.sdc`` at 1.109 ns, as committed since

Results
~~~~~~~

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in transient.

The table below is generated from CI-11 by ``python3 -m pll.results``, with the transistor loop's
rows at tt, ss_hot and ff_cold only, and its source column says what each row simulates (the
schematic, the extracted divider with every other block as schematic, the model, the RTL or the
routed logic), where the model's jitter and phase noise are estimates from simulated sensitivities
and device noise.

.. results begin: written by python3 -m pll.results, do not edit by hand

.. list-table:: Every row of the loop's sign-off at five corners, CI-11, commit ca1974d
   :header-rows: 1
   :widths: 30 12 9 9 9 9 9 13

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - Source
   * - phase error that the locking run starts from (lock_start)
     - at least 1000 ps
     - 1202
     - 1181
     - 1214
     - –
     - –
     - transistors, extracted divider
   * - largest phase error over the last 20 reference cycles, typical corner (lock_typical)
     - at most 50.0 ps
     - 16.4
     - –
     - –
     - –
     - –
     - transistors, extracted divider
   * - largest phase error over the last 20 reference cycles (lock_corners)
     - at most 50.0 ps
     - 16.4
     - 21.4
     - 13.0
     - –
     - –
     - transistors, extracted divider
   * - largest difference of the model's and the transistors' responses to a phase step applied to the settled loop, each averaged over the fractional sequence's period: zero-crossing time, undershoot and its time, each as a share of the transistor figure (model_agreement)
     - at most 20.0 %
     - 17.9
     - 3.20
     - 11.4
     - –
     - –
     - transistors, extracted divider
   * - failed checks of the self-checking logic bench (logic_failures)
     - at most 0 failures
     - 0
     - –
     - –
     - –
     - –
     - RTL in Icarus
   * - logic bench cases run to completion (logic_cases)
     - at least 6 cases
     - 25
     - –
     - –
     - –
     - –
     - RTL in Icarus
   * - outputs unknown after reset (logic_reset)
     - at most 0 outputs
     - 0
     - –
     - –
     - –
     - –
     - RTL in Icarus
   * - worst setup slack, slow library corner, 5 % derate (flow_setup_slow)
     - at least 0 ns
     - 0.291
     - –
     - –
     - –
     - –
     - routed pll_ctrl
   * - worst hold slack, slow library corner, 5 % derate (flow_hold_slow)
     - at least 0 ns
     - 0.524
     - –
     - –
     - –
     - –
     - routed pll_ctrl
   * - worst setup slack, fast library corner, 5 % derate (flow_setup_fast)
     - at least 0 ns
     - 0.321
     - –
     - –
     - –
     - –
     - routed pll_ctrl
   * - worst hold slack, fast library corner, 5 % derate (flow_hold_fast)
     - at least 0 ns
     - 0.126
     - –
     - –
     - –
     - –
     - routed pll_ctrl
   * - detailed-route DRC violations (flow_route_drc)
     - at most 0 violations
     - 0
     - –
     - –
     - –
     - –
     - routed pll_ctrl
   * - antenna violations after routing (flow_antenna)
     - at most 0 violations
     - 0
     - –
     - –
     - –
     - –
     - routed pll_ctrl
   * - least closed-loop bandwidth over the tuning range (bandwidth_low)
     - at least 1.50 MHz
     - 3.72
     - 2.92
     - 3.52
     - 3.49
     - 2.79
     - model
   * - greatest closed-loop bandwidth over the tuning range (bandwidth_high)
     - at most 5.00 MHz
     - 4.21
     - 4.01
     - 4.08
     - 4.16
     - 3.73
     - model
   * - least phase margin over the tuning range (phase_margin)
     - at least 50.0 deg
     - 54.0
     - 51.3
     - 56.2
     - 51.9
     - 56.5
     - model
   * - integrated rms jitter, 10 kHz to 50 MHz, estimate from simulated sensitivities and device noise (jitter)
     - at most 12.0 ps
     - 8.06
     - 7.49
     - 8.42
     - 11.2
     - 7.22
     - model
   * - integrated rms jitter at the typical corner (stretch) (jitter_typical)
     - at most 9.00 ps
     - 8.06
     - –
     - –
     - –
     - –
     - model
   * - worst fractional spur after calibration, DTC nonlinearity from the transistor bench (fractional_spur)
     - at most −30.0 dBc
     - −46.6
     - −36.4
     - −45.5
     - −38.8
     - −42.7
     - model
   * - worst fractional spur after calibration (stretch) (fractional_spur_stretch)
     - at most −35.0 dBc
     - −46.6
     - −36.4
     - −45.5
     - −38.8
     - −42.7
     - model
   * - DTC gain error after 20,000 reference cycles of calibration (dtc_gain_error)
     - at most 0.500 %
     - 0.190
     - 0.145
     - 0.357
     - 0.305
     - 0.236
     - model
   * - DTC delay span from code 0 to code 127 (dtc_span)
     - at least 1.40 ns
     - 1.42
     - 1.47
     - 1.41
     - 1.42
     - 1.59
     - schematic
   * - DTC INL before calibration, nominal devices (dtc_inl)
     - at most 1.00 LSB
     - 0.209
     - 0.165
     - 0.272
     - 0.626
     - 0.445
     - schematic
   * - DTC INL before calibration under device mismatch (dtc_inl_mismatch)
     - at most 1.00 LSB
     - 0.284 (worst of 10)
     - –
     - –
     - –
     - –
     - schematic
   * - reference spur at 100 MHz offset (reference_spur)
     - at most −35.0 dBc
     - −77.0
     - −74.3
     - −80.4
     - −68.9
     - −81.2
     - schematic, ring's gain
   * - lowest band at the bottom of the control window reaches 0.8 GHz (band_low_edge)
     - at most 0.800 GHz
     - 0.578
     - 0.450
     - 0.758
     - 0.425
     - 0.727
     - schematic
   * - highest band at the top of the control window reaches 1.2 GHz (band_high_edge)
     - at least 1.20 GHz
     - 1.97
     - 1.45
     - 2.64
     - 1.64
     - 2.17
     - schematic
   * - least overlap of adjacent bands, as a share of the narrower band (band_overlap)
     - at least 10.0 %
     - 62.2
     - 53.7
     - 66.9
     - 66.6
     - 51.5
     - schematic
   * - moduli 8 to 15 counted right with a 1.35 GHz input (divider_moduli)
     - at least 8 moduli
     - 8
     - 8
     - 8
     - 8
     - 8
     - extracted divider
   * - analog power at 1.2 GHz (analog_power)
     - at most 14.0 mW
     - 6.14
     - –
     - –
     - –
     - –
     - extracted divider, rest schematic
   * - least overlap of adjacent bands between the band search's hold levels vdd/3 and 2 vdd/3 (band_overlap_segment)
     - at least 10.0 %
     - 52.0
     - 43.9
     - 56.2
     - 60.7
     - 33.9
     - schematic
   * - least temperature span, -40 to 125 C, over which the band that band search keeps at the corner holds every target from 0.8 to 1.2 GHz (25 MHz grid) inside the control window, window ends interpolated linearly between the simulated temperatures (band_drift_span, pending)
     - at least 165 C
     - 165
     - 165
     - 136 (unmet)
     - 165
     - 165
     - schematic
   * - bbpd trim reach with fb early, about aligned edges (bbpd_trim_early)
     - at least 150 ps
     - 221
     - 260
     - 179
     - 347
     - 174
     - schematic
   * - bbpd trim reach with fb late, about aligned edges (bbpd_trim_late)
     - at least 150 ps
     - 224
     - 295
     - 159
     - 388
     - 167
     - schematic
   * - bbpd decision point moves one way with the trim code (bbpd_trim_monotonic)
     - at least 1 flag
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - bias outputs within 10 % of their final current after a 1 us supply ramp (bias_startup_1us)
     - at least 1 flag
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - bias outputs within 10 % of their final current after a 100 us supply ramp (bias_startup_100us)
     - at least 1 flag
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - DTC passes every divider pulse, code 0, before band search begins after a 1 us supply ramp (bias_dtc_ready_1us)
     - at least 1 flag
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - DTC passes every divider pulse, code 0, before band search begins after a 100 us supply ramp (bias_dtc_ready_100us)
     - at least 1 flag
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - DTC delay error stepping from code 0 to the largest code in use at 1.2 GHz, real divider pulse (dtc_step_1g2)
     - at most 0.500 LSB
     - 0.100
     - 0.161
     - 0.275
     - 0.141
     - 0.024
     - extracted divider
   * - DTC output rise ahead of its input fall at the largest code in use at 1.2 GHz, real divider pulse (dtc_margin_1g2)
     - at least 0.300 ns
     - 0.793
     - 0.643
     - 0.874
     - 0.703
     - 0.615
     - extracted divider
   * - DTC output rise ahead of its input fall at 1.2 GHz at the other temperature end, with the span trim calibrated at the corner and walked on as in run (dtc_drift_margin)
     - at least 0.300 ns
     - 0.527
     - 0.559
     - 0.615
     - 0.641
     - 0.711
     - extracted divider
   * - divider counts the fastest trial band of band search (band 0 at 2 vdd/3) in the DTC timing bench's code sweep (dtc_fast_band_counted)
     - at least 1 flag
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted divider
   * - latest safe modulus change after the divider's out edge less the modulus register's latest p change, extracted divider at 1.35 GHz (divider_p_margin)
     - at least 1.00 ns
     - 4.19
     - 3.70
     - 4.54
     - 3.73
     - 4.44
     - extracted divider, register schematic
   * - DTC delay error stepping from code 0 to the largest code in use at 0.8 GHz, real divider pulse (dtc_step_0g8, pending)
     - at most 0.500 LSB
     - 0.276
     - 0.410
     - 0.662 (unmet)
     - 0.460
     - 0.092
     - extracted divider
   * - spread of the delay from fin to out over the modulus changes 8 to 15 and back and N to N + 1 and back (N 8 to 12), extracted divider at 1.35 GHz (divider_delay_spread, pending)
     - at most 5.00 ps
     - 22.4 (unmet)
     - 104 (unmet)
     - 18.9 (unmet)
     - 65.5 (unmet)
     - 19.1 (unmet)
     - extracted divider
   * - least overlap of adjacent bands among bands 0 to 2 between the band search's hold levels vdd/3 and 2 vdd/3, where one bank unit moves the frequency most (band_overlap_fast_bands)
     - at least 10.0 %
     - 52.1
     - 44.8
     - 56.2
     - 60.6
     - 33.8
     - schematic
   * - worst fractional spur after LOAD (10, 0xF8F8) then (8, 0x0800) with the DTC then 15 % faster or slower, model (drift_rate_spur)
     - at most −30.0 dBc
     - −52.4
     - −56.6
     - −53.9
     - −42.8
     - −46.2
     - model
   * - DTC gain error once settled after that rate change and drift, model (drift_rate_gain_error, pending)
     - at most 0.500 %
     - 0.196
     - 0.172
     - 0.121
     - 0.518 (unmet)
     - 0.389
     - model
   * - worst fractional spur at (10, 600) and (10, 64936) with the bbpd decision point moved by its hot to cold difference, centring running, model (drift_bbpd_spur)
     - at most −30.0 dBc
     - −52.8
     - −47.1
     - −49.6
     - −43.1
     - −46.3
     - model
   * - DTC gain error once settled after that bbpd move, model (drift_bbpd_gain_error)
     - at most 0.500 %
     - 0.025
     - 0.099
     - 0.105
     - 0.132
     - 0.052
     - model
   * - least phase margin over the tuning range, from the model bench's filter, ring curves and pump alone (loop_gain_margin)
     - at least 50.0 deg
     - 54.0
     - 51.3
     - 56.2
     - 51.9
     - 56.5
     - model
   * - error of the ring frequency shift per uA into vbp by the sum of ISF and frozen transfers that the ring noise takes, against transients at plus and minus 1 uA, at the jitter's lock point (ring_isf_bias_vbp, pending)
     - at most 15.0 %
     - 14.9
     - 21.1 (unmet)
     - 8.71
     - 27.1 (unmet)
     - 4.59
     - model
   * - the same for a DC current into vbn, which reaches the nfet starvers alone (ring_isf_bias_vbn)
     - at most 15.0 %
     - 6.38
     - 11.3
     - 2.33
     - 6.30
     - 3.58
     - model

.. results end

In CI-11 the loop's configuration missed five rows, each of them in the pending list and described
under Open items: band_drift_span at ff_cold, dtc_step_0g8 at ff_cold, divider_delay_spread at all
five corners, drift_rate_gain_error at ss_cold (0.518 % against 0.5 %) and ring_isf_bias_vbp at
ss_hot and ss_cold. Every other row was met at each corner it applies to, the two stretch rows
included. drift_rate_gain_error is read against the drifted DTC's own line, fitted over the codes
that the gain uses, with 11.83 ps of the model's random edge noise dithering the bbpd at ss_cold
(Design notes, Drift gain error read against the undrifted line). ring_isf_bias_vbp and ring_isf_bias_vbn set the
frequency shift that the model's ring noise sum predicts for a DC current into the bias nets vbp and
vbn beside transients of the same ring. The flow rows come from the routed ``pll_ctrl`` and are
described under Logic implementation. The logic and flow rows have no corner and stand in the tt
column. band_overlap_fast_bands is read on the ring_hold bench, which runs the ring's bands 0 to 2
alone.

The loop bench locks the transistor loop at 1.02 GHz (N = 10, F = 0x3333) from its presets for
1.4 µs and then delays the reference by 1 ns. model_agreement compares the model's response to that
step with the transistors' response from the settled loop, both averaged over the five positions of
the fractional sequence, and takes the largest difference of the zero crossing, the undershoot and
the undershoot's time. In CI-11, as in CI-10, that is the undershoot at tt and ff_cold, where the model gives 165
and 173 ps against the transistors' 201 and 195 ps, and the undershoot's time at ss_hot (223 against
230 ns).

The reference spur is read from the ripple on vctrl with the pump locked and the ring as its load,
at both ends of the control window, through the ring's gain there.

The dtc_timing bench takes its timing from the divider's second steady pulse. It holds code 0 for
eight cycles, the largest code in use for four and code 0 again for three, reads each static delay
from the last held cycle, and stops when a held delay still moves 0.1 LSB or more a cycle. A
fast-band run then steps the codes at the fastest trial band with trim 0, 0 to 64 in steps of 16 and
80 to 127 in steps of 4. When a code up to 80 rises less than 150 ps ahead of its input fall, the
run is repeated over every 4th code from 0. No corner needed the repeat in CI-10 (at ff_cold code 80
rose 185 ps ahead of its input fall). Code 127 passed there at tt, ss_hot, ss_cold and ff_hot
(1.873, 1.411, 1.244 and 2.553 GHz), and at ff_cold (2.675 GHz) code 108 passed with 33 ps to spare,
codes 112 and 116 came out at the code-0 delay, and the DTC recovered after the missed edge. CI-9,
which timed every 4th code from 0, gave the same. The bench reports 116 there, as the code before
the first miss. The step at 0.8 GHz misses at ff_cold by 0.162 LSB. The delay remembers earlier codes because the bias kick of
each edge bleeds off nbias over a time that grows with the code.

Other figures
~~~~~~~~~~~~~

.. list-table:: Figures that no row holds
   :header-rows: 1
   :widths: 24 10 10 10 10 10 26

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - Source and run
   * - Highest input at which all eight moduli count right (25 MHz steps)
     - –
     - 1.450 GHz
     - –
     - –
     - –
     - Extracted, divider bench ``--sweep`` at ss_hot only, SIM-D. The schematic reached 1.875 GHz.
   * - Divider out pulse width at 1.35 GHz
     - 2.98 ns
     - 2.91 ns
     - 2.97 ns
     - 2.97 ns
     - 2.96 ns
     - Extracted, divider bench, CI-10
   * - Divider latency from fin to out at 1.35 GHz
     - 0.84 to 0.86 ns
     - 1.14 to 1.24 ns
     - 0.64 to 0.66 ns
     - 1.10 to 1.17 ns
     - 0.70 to 0.72 ns
     - Extracted, divider bench, CI-10
   * - Divider power at 1.35 GHz
     - 2.99 mW
     - 2.81 mW
     - 3.22 mW
     - 2.65 mW
     - 3.57 mW
     - Extracted, divider bench, CI-10
   * - Last exit of the locking run from ±50 ps, from the start of the run
     - 678.5 ns
     - 809.4 ns
     - 717.6 ns
     - –
     - –
     - Extracted, loop bench, CI-10
   * - Pump pulsed offset, worse window end (15 ps in the plan)
     - 4.9 ps
     - 10.9 ps
     - 3.6 ps
     - 10.4 ps
     - 3.1 ps
     - Schematic, pump bench, CI-10
   * - Free-running ring phase noise at 1 MHz at the jitter's lock point (1.15, 1.124, 1.1, 1.2 and
       0.8 GHz)
     - −87.9 dBc/Hz
     - −89.4 dBc/Hz
     - −87.9 dBc/Hz
     - −84.4 dBc/Hz
     - −93.6 dBc/Hz
     - Schematic ring with its buffer and the extracted divider, an estimate from the charge-kick ISF
       and .noise at 18 held bias points with each device's part signed by its transfer, model
       bench, CI-11
   * - Ring frequency shift for 1 µA into vbp, noise sum against transients
     - −5.02, −4.37 MHz
     - −5.88, −4.86 MHz
     - −3.57, −3.28 MHz
     - −7.91, −6.22 MHz
     - −2.59, −2.48 MHz
     - Schematic ring, model bench, CI-11 (vbn: +3.30, +3.11; +3.21, +2.89; +2.64, +2.58; +5.26,
       +4.95; +1.82, +1.76 MHz)
   * - DTC delay jitter from device noise from 10 kHz, code 127, trim 0
     - 8.2 ps rms
     - 3.1 ps rms
     - 9.1 ps rms
     - –
     - –
     - Schematic, an estimate from .noise with the former 2-bit trim, not run since. The run is
       not recorded.

The divider occupies 85.6 × 108.4 µm (9,267 µm² as signoff measures it). Its layout has zero DRC
errors under the kit's KLayout deck and Magic's full rules, and LVS matches its 244 devices and 7
ports to the schematic (CI-10).

Slow cold and fast hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The results table gives ss_cold and ff_hot beside the three main corners. At these two corners every
block row and model row is met in CI-11 except divider_delay_spread (65.5 and 19.1 ps), and at
ss_cold drift_rate_gain_error (0.518 %, 0.389 % at ff_hot) and ring_isf_bias_vbp (27.15 %), which
are in the pending list. The DTC
keeps its span there at trims 1 and 15 (dtc bench, schematic, CI-10). The transistor loop's rows are not signed off at these
two corners. The loop bench run once at each of them on the commit of CI-9, outside sign-off (SIM-C),
locks to 17.04 and 15.78 ps, and the model agrees with the 1 ns step within 15.25 and 11.27 % (see
the document Crossing corners).

Crossing corners
~~~~~~~~~~~~~~~~

Each block's shortest bench was also run once outside CI at the four crossings of the
specification's ranges (slow devices cold, fast devices hot at low supply, and resistors and
capacitors against the transistors), with nominal devices. Every block meets its rows at every
crossing. The pump was run there again after its hold string and steering gates changed, and the ring
and the DTC after their banks and trim were redrawn. The pump's worst pulsed offset there is 11.1 ps.
Every figure there is from the schematic, and the document Crossing corners gives them all.

Plots
-----

.. figure:: plots/tuning_curves.png

   Ring bands at the five corners, frequency against vctrl for every band. Schematic, ring bench
   runs of CI-9. Drawn by ``pll/plot_tuning.py`` from the ring bench's tables.

.. figure:: plots/lock_transient.png

   Lock at N = 10, F = 0x3333 (1.02 GHz) at tt, ss_hot and ff_cold, with every analog block as
   transistors and ``pll_ctrl`` in the loop, redrawn from the loop bench runs of CI-9 (extracted
   divider). The upper panel shows the phase error at the PFD, with the 1 ns reference step at
   1.4 µs. The middle panel shows the response to that step averaged over five edges, dashed for the
   model's response from the settled loop, and the lower panel shows vctrl. Drawn by
   ``pll/plots.py`` (``make plots``).

.. figure:: plots/phase_noise.png

   Phase noise by source at each corner and the model's response to a 1.2 ns phase step. Model bench
   runs of CI-11, five corners. Phase noise is an estimate from simulated sensitivities and device
   noise. Drawn by ``pll/plot_noise.py``.

.. figure:: plots/cold_start.png

   Cold start at 1.02 GHz at tt, showing the ring frequency and band, vctrl, the gain word and the
   rise of ``locked``. Model, the logic bench's run of the ``pll_ctrl`` RTL in Icarus around the
   time-domain loop model. Drawn by ``pll/plot_cold_start.py``.

.. figure:: plots/divider_layout.png

   Divider layout, three ``div23_cell`` rows and the output buffer. Drawn by ``layout/plot.py`` from
   the GDS that ``layout/divider.py`` writes (``make layout``).

Timing between the logic and the analog top
-------------------------------------------

``pll_ctrl`` clocks its fractional path on fb, the DTC's output. After fb edge k it gives the
modulus p and the DTC code of the same step, k + 2. The DTC's own register takes the code on fb edge
k + 1, and the modulus register in ``pll_analog`` (``circuits/modulus_register.spice``, three kit
flip-flops behind one clock buffer on the divider's out) takes p on the divider's next out edge, so
the divider counts the modulus while the DTC delays the end of that same count. You must keep both
outputs stable from the fb edge that launches them until the register that takes them has clocked.

.. list-table:: Windows at the logic's outputs
   :header-rows: 1
   :widths: 18 42 40

   * - Output
     - Taken by
     - Window
   * - ``p[2:0]``
     - Modulus register, rising edge of the divider's out
     - From fb plus the logic's clock-to-output until the next out edge, which comes at least a
       shortest fb cycle (8.889 ns) less the DTC's largest delay (3.6 ns) after fb. The flow budgets
       4.0 ns of output delay against fb.
   * - ``code[6:0]``
     - DTC code register, on fb two inverters later
     - One fb cycle. The flow budgets 0.5 ns of output delay and −0.3 ns for hold against fb.
   * - ``sign`` (input)
     - ``pll_ctrl``, falling edge of fb
     - The bbpd's flop changes sign 0.2 to 1.0 ns after fb rises. At 1.2 GHz fb stays high 1.109 to
       1.797 ns over the five corners (dtc_timing bench, CI-10).

The flow times fb with a period of 8.889 ns and a high time of 1.109 ns, the narrowest high time of
the DTC output at 1.2 GHz over the five corners (fb_high_ns_1g2 at ff_hot, dtc_timing bench, CI-9 and
CI-10), and both library corners take it. CI-9 itself was routed with the former 1.567 ns, the high
time at ss_hot of an earlier run, which the fast corners undercut. CI-10 was routed with 1.109 ns and
meets every flow row, as the flow bench did with that high time on the commit of CI-9 (SIM-F, see
Logic implementation). The DTC itself must have its output risen before its input pulse
falls, which dtc_margin_1g2 holds to 0.3 ns (see Results).

The divider captures each bit of p at a fixed input edge of its count, the earliest being edge 8
after the edge that launches out. The p window bench changes p at a delay after out on the extracted
divider with a 1.35 GHz input and bisects the latest change that still sets the count that out
begins, over changes from 8 to 15, from 15 to 8 and of p0 alone. It then clocks the modulus register
from the divider's own out and times the last p bit at the divider's pins. The margin is held to
1 ns by the project row divider_p_margin.

.. list-table:: Modulus timing at 1.35 GHz (extracted divider, p_window bench, CI-10)
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - Latest safe p change after out (ns)
     - 4.58
     - 4.21
     - 4.85
     - 4.29
     - 4.76
   * - Register's p change after out (ns)
     - 0.39
     - 0.51
     - 0.30
     - 0.57
     - 0.32
   * - Margin (ns, at least 1)
     - 4.19
     - 3.70
     - 4.54
     - 3.73
     - 4.44

The register clocks p well inside the window at every corner. Until the modulus gate's xmod_2 held
m on vss, a rising p0 at ss_cold lifted m of cell 0 before p_n fell, and the window there closed at
1.39 ns (see the design notes, Divider).

Logic implementation
--------------------

``pll_ctrl`` goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd by one short script, the
flow bench (``pll/benches/flow.py`` with ``flow/config.mk`` and ``flow/constraint.sdc``). The flow
times the ss_100C_1v60 and ff_n40C_1v95 Liberty, the nearest corners that the kit ships to the
product's slow and fast corners, with a 5 % derate on every delay. ref_clk is constrained at 10 ns and
fb at 8.889 ns, its shortest cycle in run (modulus 8 at the highest word on N = 8). fb is high for
1.109 ns of that cycle, the DTC output's narrowest high time at 1.2 GHz over the five corners in
CI-9 and CI-10 (see Timing between the logic and the analog top), and the bbpd sign, taken on fb's falling edge, is the only
path that this high time bounds. Every clock-domain crossing is bounded to one fb cycle with no
hold check, at the synchronisers' first stages. The routed block's LVS is not run, because the flow's
``make lvs`` fails as installed.

The figures below come from the flow bench, routed, with the flow's own RC extraction, in CI-9 with
fb high for 1.567 ns, and in SIM-F and CI-10 with the committed 1.109 ns. The block has 14,653 cells
(taps included, fill left out) in a 257,625 µm² core in CI-10, as in SIM-F. CI-10 routed it on two
threads beside the other benches in 1,782 s wall and 2,906 s CPU. SIM-F took 831 s wall and 2,542 s
CPU on four threads, and CI-9 gave 14,602 cells in 1,463 s wall and 3,367 s CPU on four threads.

.. list-table:: Flow rows (routed ``pll_ctrl``)
   :header-rows: 1
   :widths: 32 10 14 14 16 14

   * - Row
     - Limit
     - CI-10, fb high 1.109 ns
     - SIM-F, fb high 1.109 ns
     - CI-9, fb high 1.567 ns
     - Status
   * - Worst setup slack, slow corner (flow_setup_slow)
     - ≥ 0 ns
     - 0.291 ns
     - 0.291 ns
     - 0.390 ns
     - met
   * - Worst hold slack, slow corner (flow_hold_slow)
     - ≥ 0 ns
     - 0.524 ns
     - 0.524 ns
     - 0.259 ns
     - met
   * - Worst setup slack, fast corner (flow_setup_fast)
     - ≥ 0 ns
     - 0.321 ns
     - 0.321 ns
     - 0.774 ns
     - met
   * - Worst hold slack, fast corner (flow_hold_fast)
     - ≥ 0 ns
     - 0.126 ns
     - 0.126 ns
     - 0.089 ns
     - met
   * - Detailed-route DRC violations (flow_route_drc)
     - 0
     - 0
     - 0
     - 0
     - met
   * - Antenna violations after routing (flow_antenna)
     - 0
     - 0
     - 0
     - 0
     - met

In CI-6 the slow-corner setup miss (−0.876 ns) lay on the bbpd centring trim in ``lms``
(``calibration.ones`` to ``calibration.trim_fine[7]``), which took the window's count and the present
sign, added an eighth of their lean rounded toward zero, and clamped the result. That step is now
registered ahead of the add, and every flow row is met in CI-9, SIM-F and CI-10. In CI-9 the sign's
path to fb's falling edge had 1.26 and 0.77 ns of setup slack at the slow and fast corners. With the
0.458 ns shorter high time that path has 0.81 and 0.32 ns in CI-10, as in SIM-F, and it is the fast
corner's worst setup path.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the
project, and the copy must then fail. The divider's fault rebuilds the layout, which must fail LVS.
The ring fault reruns band_overlap_fast_bands at every corner, which must miss. The filter and LMS
faults each run a short command on a clean copy and then on the patched one, where it must exit 1
and print a given line. The filter fault runs the loop-gain bench at ss_hot alone (``signoff sim
signoff/pll.toml loop_gain --corner ss_hot``), which must report loop_gain_margin missed. The LMS
fault runs the logic bench's two calibration cases (``python3 -m pll.benches.logic --cases
test_fractional_lock,test_calibration_cannot_succeed --strict``), where the gain check of
test_fractional_lock must fail. Every fault was caught in CI-11, and the figures below are CI-11's,
the same as CI-10's.
The loop's three faults took 269 s after its spec runs.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 26 40 34

   * - Patch
     - Slip
     - Caught by
   * - ``divider_rail_via.patch``
     - The rail stubs of the divider layout lose their via1, so no row's rail reaches its bus
     - LVS of the divider, which finds 124 nets in the layout against 110 in the schematic
   * - ``filter_resistor_long.patch``
     - The loop filter resistor is drawn at l = 22.2 um in place of 11.1 um (about 23 kOhm at tt)
     - loop_gain_margin, 29.4 degrees at ss_hot against 51.3 on the clean copy (model, loop_gain
       bench, which runs the model bench's filter, ring curve and pump parts alone, 134 CPU seconds
       on the patched copy)
   * - ``ring_lsb_capacitor.patch``
     - The least band capacitor of each ring stage and its transmission gate are drawn at the size
       of the next bit, so the least bit is two units in place of one
     - band_overlap_fast_bands, under its 10 % at tt, ss_hot and ff_hot (6.6, −7.3 and −27.8 %)
       and 15.5 and 24.4 % at ff_cold and ss_cold (schematic, ring_hold bench, bands 0 to 2 at both
       hold levels). Band 1 then runs at band 2's frequency (1.378 and 1.380 GHz at vdd/3 at tt),
       so the step from band 1 to band 0 doubles.
   * - ``lms_sign_reversed.patch``
     - The sign-LMS update compares the bbpd sign with the regressor the wrong way round
     - The two calibration cases, 5 failed checks against none on the clean copy (logic bench, RTL
       in Icarus). test_fractional_lock fails four, with the gain ending 100 % low, and
       test_calibration_cannot_succeed fails its cal_fail check.

Open items
----------

The pending list that CI prints holds the rows that are not met and the known shortfalls. Every item
in it is given below.

.. list-table:: Open items
   :header-rows: 1
   :widths: 24 76

   * - Item
     - What it means for you
   * - DTC step at 0.8 GHz (dtc_step_0g8)
     - When the code steps from 0 to the largest code in use at 0.8 GHz, the delay at ff_cold lands
       0.662 LSB (about 7 ps) off the DTC's static delay, against 0.5 LSB. The other corners hold
       with 0.092 to 0.460 LSB (extracted divider, DTC schematic, dtc_timing bench, CI-10). On a fast,
       cold die at the lowest rates the fractional error after a large code step is cancelled less
       well.
   * - Divider delay spread (divider_delay_spread)
     - The divider's delay from its input to out depends on the count just ended, so the fb edges
       carry a small fixed pattern at the fractional rate. The spread is 22.4, 103.7, 18.9, 65.5 and
       19.1 ps at tt, ss_hot, ff_cold, ss_cold and ff_hot against 5 ps (extracted divider, divider
       bench, CI-10). The model's fractional spur takes these measured delays, and the fractional spur
       rows are met (−36.4 dBc at worst, at ss_hot, model, CI-10). The row belongs to the divider's
       compact redraw, which is not built yet.
   * - Band held over temperature (band_drift_span)
     - At ff_cold the band that band search keeps holds its target inside the control window from
       −40 to 125 °C for 10 of the 17 targets from 0.8 to 1.2 GHz. The least span is 136.3 °C, at
       1.1 GHz in band 11, which holds up to 96.3 °C (ring bench, schematic, CI-10). The other four
       corners hold every target over the whole range. A fast die that locks cold and warms by more
       than that can take vctrl out of the control window at some rates, and no run has simulated
       the loop there.
   * - Ring phase noise
     - At the jitter's lock point the free-running ring's phase noise is −87.9, −89.4, −87.9, −84.4
       and −93.6 dBc/Hz at 1 MHz at tt, ss_hot, ff_cold, ss_cold and ff_hot (model bench, CI-11,
       schematic ring, an estimate from simulated sensitivities and device noise, see Other figures),
       up to 4.6 dB over the −89 dBc/Hz that the jitter budget gives the ring. The largest single
       source is the ring's pfet bias diode xmbp, whose noise reaches every stage. The jitter row is
       met, 7.2 to 11.2 ps over the five corners with 0.8 ps to spare at ss_cold, and the ring's part
       is 5.9 to 10.2 ps (model estimate, CI-11).
   * - Ring noise sum against transients (ring_isf_bias_vbp)
     - The model predicts the ring's frequency shift for a DC current into its bias nets from the
       same ISF and held-node transfers as its phase noise. For vbn it agrees with transients within
       2.3 to 11.3 %, for vbp within 4.6 to 27.15 %, over 15 % at ss_hot and ss_cold (model bench,
       CI-11; 2.3 to 11.5 % and 4.6 to 27.2 % in SIM-N). The prediction is the larger, so the model reads the noise of the vbp side high there
       and its jitter errs high. The cause has not been found.
   * - DTC gain error after drift at ss_cold (drift_rate_gain_error)
     - After a rate change with the DTC then 15 % faster, the calibrated gain settles 0.518 % off the
       DTC's line at ss_cold against 0.5 % (model, CI-11). The other corners read 0.12 to 0.39 %.
       The case reads the last value of a gain word that moves by up to 0.2 % from one walk window
       to the next. The fractional spur after that drift is −42.8 dBc there, against −30 dBc.
   * - DTC noise
     - The DTC's delay jitter from device noise was 8.2, 3.1 and 9.1 ps rms at tt, ss_hot and ff_cold
       with the former 2-bit trim (schematic, an estimate, see Other figures), over the 1.5 ps line
       of the jitter budget, and it has not been rerun on the 4-bit trim. Most of it is the bias
       block's noise. The model counts the DTC's delay noise through the loop, which gives the DTC a
       share of 1.2 to 4.7 ps rms over the five corners (model estimate, CI-11), and the jitter row is
       met.
   * - DTC power
     - The DTC draws 0.96 to 1.28 mW over the five corners (dtc bench, schematic, CI-10), more than its
       0.8 mW share of the power budget. The analog power row is met (6.14 mW at tt, CI-10).
   * - bbpd trim step
     - The bbpd trim's largest step is 6.1 to 17.1 ps over the five corners (bbpd bench, schematic,
       CI-10) against the design target of 5 ps, and with six trim bits no weighting reaches it. The
       logic centres the trim in sixteenths of a code with a dithered fraction, so the step does not
       limit the centring.
   * - bbpd power
     - The bbpd draws 155 to 170 µW over the five corners (bbpd bench, mean over its 64-code scan,
       schematic, CI-10), more than its 0.1 mW share of the power budget. The analog power row is met.
   * - Sign-off run time
     - CI-11 took 84.3 minutes on eight cores and 9.8 CPU-hours (81.1 minutes and 9.0 CPU-hours in
       CI-10), under the 90-minute limit by 5.7 minutes but over the sign-off's budget of 75 minutes
       and 6 CPU-hours. The ff_cold transistor loop alone runs 70 CPU minutes on one thread and sets
       the wall time. This bears on how long a
       sign-off run takes, not on your use of the IP.
   * - Divider speed margin
     - The extracted divider counts every modulus up to 1.450 GHz at ss_hot and miscounts at
       1.475 GHz (divider bench ``--sweep``, SIM-D), 7 % above the 1.35 GHz of divider_moduli,
       against the 15 % that the compact redraw aims at. The fastest trial band of band search at
       ss_hot (1.411 GHz, dtc_timing bench, CI-10) lies under that reach.

Porting note
------------

The divider's cells derive from "Design of 1/3 and 1/5 frequency dividers using a proposed JK
flip-flop in complementary pass-transistor logic" (65 nm CMOS, 0.7 V). Section 2 of that paper builds
a JK flip-flop from a CPL 2:1 multiplexer followed by buffer gates, and section 2.1 derives a
divide-by-3 counter of two such flip-flops from its transition table (Table 1) and Karnaugh maps,
with JA = QA + QB, JB = not(QA + QB) and KA = KB = 1. The paper's 65 nm figures (Tables 3 and 4) are
not targets here, and every divider figure in this datasheet is this design's own.

The cell keeps the paper's state sequence 00, 01, 10 in divide-by-3. The test
``tests/test_divide_by_3.py`` runs the transistor cell alone in divide-by-3 at tt, samples QA and QB
before each input edge and checks that sequence, and a swapped state fails it. The following changed
for SKY130 at 1.8 V, and for use inside a fractional-N loop.

Supply
   The paper works at 0.7 V with a threshold it gives as 0.021 V (section 3.1). In SKY130 the
   low-threshold nfet at L = 0.15 µm has a threshold of 0.52 to 0.60 V over the sign-off corners
   (schematic device sweep of the sizing tables, ``make tables``, VDS = 0.9 V, source at the bulk).
   At 0.7 V a pass device would pass almost no high level, so the cell runs from the IP's 1.71 to
   1.89 V supply. There the pass devices have a large gate drive, and three or four of them in series
   are fast enough for 1.35 GHz at ss_hot.

Low-threshold pass devices
   Every pass device is nfet_01v8_lvt, which loses less of the high level and conducts harder than
   nfet_01v8. The kit has no lvt model under W = 0.42 µm, which sets the smallest pass device. The
   drawn cell's wiring (5 to 25 fF a node) required all widths to be three times the first sizing.

Restoring stages and level keepers
   A pass device brings a high level only to about vdd − Vth, raised further by the body effect. That
   level would leave the next inverter's pfet partly on, costing speed and static current. Each latch
   has cross-coupled pfet keepers that restore the rising rail as soon as the other rail falls, and
   restoring inverters with the pfet 1.5 times the nfet. The master keepers are long (L = 0.3 µm) so
   that the three or four series pass devices that write the master overpower them. The layout
   needed more keepers. In the drawn cell, wire coupling flipped the mux outputs, the J gates and the
   modulus node, which sat a threshold below vdd with nothing to hold them, so cross-coupled keepers
   now hold all of them at the rails.

Edge triggering
   The paper's flip-flop is a multiplexer followed by buffers. Here the CPL multiplexer forms the
   next state J·not(Q) + not(K)·Q and feeds a master latch and a slave latch on opposite clock
   phases, so the flip-flop is rising-edge triggered at any input rate. An opaque latch holds its low
   rail on its own capacitance for up to about six input periods, which the slowest cell needs at
   0.8 GHz.

Modulus control
   The paper's counters divide by a fixed 3 (section 2.1) or 5 (section 2.2, Table 2). Here the mode
   input m = p·modin enters the Karnaugh map of JB, which becomes JB = not(m·QA). The cell divides by
   3 in an output cycle in which m is high, and by 2 otherwise. The modulus bit p sits on
   the pass gates, so the late modin goes through a single device.

Vaucher chain
   Three divide-by-2/3 cells are chained, each clocked by the one before. The modout = modin·QA of
   each cell drives modin of the faster cell, so cell i swallows 2\ :sup:`i` input periods and
   M = 8 + 4·p2 + 2·p1 + p0 covers 8 to 15. The paper's divide-by-5 counter (three flip-flops with an
   XNOR and an AND) is not used. Each bit of p is captured inside its cell once per division
   cycle, no earlier than input edge 8 counted from the edge that launches ``out``, so the logic may
   change p from the rising edge of ``out`` until shortly before that edge.

The document Multi-modulus divider gives the transition table with the modulus input, the Karnaugh
maps, the capture window and the layout in full.
