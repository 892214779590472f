Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification, the locked limits and the tool facts. Each finding below carries its failing case, its
severity, the fix as built (or the reason there is none yet) and the test or run that covers it. Where
the covering part is not built yet, the entry names its key in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Filter sized for a 2.7 MHz crossover gives a closed-loop bandwidth of 4.6 to 6.1 MHz at tt
       (Kvco/N 30 to 39 MHz/V), above the 5 MHz limit.
     - Misses bandwidth_high
     - The filter is sized for a closed-loop bandwidth near 2.7 MHz: Icp 30 uA, R 12 kOhm, C1 33 pF,
       C2 2.2 pF (``loop_filter``, ``charge_pump``).
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin (pending: ``model``).
   * - R2
     - The bbpd flop decides 45 ps (tt) to 128 ps (slow library) away from the PFD lock point, so
       sign-LMS stalls near 6 % gain error or walks to a false cal_fail at F = 0.
     - Misses dtc_gain_error, fractional_spur
     - A 6-bit switched-MIM trim on the bbpd reference input (``bbpd``). The centring loop, the
       mean-free regressor and the hold at F = 0 and near-integer words belong to the LMS logic,
       which is not built yet.
     - bbpd bench offset and trim range; logic bench cases (pending: ``lms``, ``logic_bench``).
   * - R3
     - A DTC sized to 1.4 ns at ff_cold spans 2.9 to 4.1 ns at ss_hot, so its LSB triples and the
       rounding and INL tones rise to about -27 dBc near 1.2 GHz.
     - Misses fractional_spur, jitter margin
     - The DTC is starved from the bias and has a 2-bit span trim that holds 1.4 to 1.8 ns. ``fracn``
       rounds the code with first-order error feedback.
     - dtc bench span_ns at every corner; fracn tests; model spur sweep (pending: ``model``).
   * - R4
     - 5 % pump mismatch over a 1.3 ns PFD overlap gives 65 ps of static offset at ss_hot, so the
       locked error reaches 90 to 97 ps against 50 ps.
     - Misses lock_corners
     - Pump mismatch times PFD overlap is held under 15 ps (``charge_pump``, ``pfd``).
     - pump bench static offset at both window ends; loop bench lock_corners.
   * - R5
     - The sign leaves the bbpd 0.3 ns after fb and is clocked into the LMS by the same edge, so it is
       paired with the wrong residue about half the time and g runs to its limit.
     - Misses LMS rows or sets cal_fail
     - ``fracn`` captures the sign on the falling fb edge and pairs it with the residue that set the
       code of the sampled edge.
     - fracn tests; transistor loop with the RTL in d_cosim; logic bench case near F = 1/2
       (pending: ``logic_bench``).
   * - R6
     - A gain word with 6 fractional bits wanders 0.41 % rms at g = 30, so one seed in four reads
       above 0.5 % after 20,000 cycles.
     - Misses dtc_gain_error
     - The gain word has 7 integer and 10 fractional bits (``fracn``); the LMS step of 2^-10 comes
       with the LMS logic.
     - Model bench dtc_gain_error over seeds (pending: ``model``, ``lms``).
   * - R7
     - Bands of 2.9:1 reach only 1.02 GHz at ss_hot, and a ring stage at twice the minimum length is
       too slow for the 1.85 GHz top band.
     - Misses band_high_edge
     - Bands span about 3.4:1 at tt with a bank ratio near 2.7:1, ring inverters at the minimum length
       and longer devices only in the starving path (``ring_osc``).
     - ring bench rows at every corner; crossings run (pending: ``crossings``).
   * - R8
     - N = 12 with F = 0x8000 asks for 1.25 GHz; the loop rails and never locks, with no error shown.
     - Blocks lock
     - The register block refuses a write that makes N + F/65536 exceed 12. Not built yet.
     - Logic bench register case (pending: ``regs``, ``logic_bench``).
   * - R9
     - With g at 127.98 a residue near 1 rounds to code 128, which wraps to 0, and cal_fail never sets.
     - Misses logic_failures
     - ``fracn`` caps g at 127.0 and saturates the code at 127. cal_fail comes with the LMS logic.
     - fracn tests; logic bench case where calibration cannot succeed (pending: ``lms``).
   * - R10
     - N and F change in the ref domain at the instant that the fb edge captures them, so a change from
       11 to 12 can be taken as 15 for a cycle.
     - Margin, phase hits on every rate change
     - A shadow register in the fb domain loaded by a synchronised toggle. Not built yet.
     - Logic bench case writing N and F while locked (pending: ``regs``, ``logic_bench``).

Cases from a second reading of the plan
---------------------------------------

Five more cases were found by reading the plan and the specification. Each holds for the plan as
written. Each lies in logic that is not built yet, so its rule is written into the pending row of that
part, and the case is to become a logic or model bench case when the part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Pending row
   * - S1
     - Locked at 800 MHz, a write of N = 12 loads, but the sequencer has no path back to band search.
       One band tunes about 24 % across the window, so vctrl rails near 1 GHz and the loop never
       locks, with g still at its 800 MHz value.
     - Blocks lock on every large rate change
     - A rate change loads N and F together, clears lock, rescales g by the period ratio and repeats
       band search when the present band can't reach the new rate. The clock output's behaviour
       meanwhile is stated in the datasheet. Logic cases 800 to 1200 MHz and back.
     - ``sequencer``
   * - S2
     - At N = 10, F = 600, g is held from a balanced word. A 10 C rise moves a beta-multiplier DTC
       gain by about 3.3 %, giving a -30 dBc spur at 0.9 MHz inside the loop (-20 dBc at 30 C).
     - Misses fractional_spur after warm-up
     - LMS keeps running at near-integer words, correlating the sign with the residue filtered by
       the loop's error response. A model case shifts temperature and supply after calibration and
       holds the spur to -30 dBc.
     - ``lms``, ``model``
   * - S3
     - A four-step binary search ends on the band next to the target, not the nearest. At ss_hot a
       band reaches only 8.9 % from vdd/2, so a 1.15 GHz target can leave vctrl outside the window.
     - Pump and buffer outside their range
     - After the fourth step, the counts of the two bands around the target are compared and the
       nearer kept. Cases just below each band centre with the ss_hot ring data.
     - ``band_search``
   * - S4
     - With the ring at 1.193 GHz against 1.2 GHz (vctrl railed), windows read 254 or 255 of 256, so
       lock stays asserted while the loop slips 1.5 cycles a window. At 1.1965 GHz lock is declared
       falsely.
     - Loss of lock undetected
     - The fb-minus-ref count runs across windows, lock is declared only while it stays constant
       within one count, and lock drops when it moves further. A 0.3 % frequency-error case.
     - ``lock_detect``
   * - S5
     - With N = 8, F = 0 programmed and nothing calibrated, calibration runs first at 850 MHz, and
       lock_detect reports lock there. A fabric released on lock runs 6 % fast for up to 200 us.
     - Wrong clock rate reported as locked
     - The user-visible lock stays low until the programmed word is loaded and has locked again after
       calibration. A separate internal flag serves the sequencer. Checked in the logic bench.
     - ``sequencer``, ``lock_detect``
