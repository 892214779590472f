Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification, the locked limits and the tool facts (R1 to R10). A second reading of the plan added S1
to S5, a review of the first closed loop on transistors added L1 to L7, and a review of the control
logic, model, corners and divider layout added V1 to V6. A review of the five-corner design added W1 to W6
and a note on the load on vctrl: W1 to W3 concern a die whose temperature moves after lock, W4 to W6 and the
vctrl load the ring, the divider and the model. A check of the model's ring noise sum added W7. Each finding below carries its failing case, its severity, the fix as built (or the reason there
is none yet) and the test or run that covers it. Where the covering part is not built or not met, the
entry names its key in ``signoff/pending``.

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
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin at every corner and lock point.
   * - R2
     - The bbpd flop decides 45 ps (tt) to 128 ps (slow library) away from the PFD lock point, so
       sign-LMS stalls near 6 % gain error or walks to a false cal_fail at F = 0.
     - Misses dtc_gain_error, fractional_spur
     - A 6-bit trim on the bbpd reference input (``bbpd``), moved by a centring loop in ``lms`` in
       sixteenths of a code with a dithered fraction; the regressor is the residue less its running
       mean; the LMS and its failure timer hold at F = 0.
     - bbpd bench trim range; ``lms_tb``; logic bench cases with 45 and 100 ps offsets; model bench
       dtc_gain_error with the measured offset.
   * - R3
     - A DTC sized to 1.4 ns at ff_cold spans 2.9 to 4.1 ns at ss_hot, so its LSB triples and the
       rounding and INL tones rise to about -27 dBc near 1.2 GHz.
     - Misses fractional_spur, jitter margin
     - The DTC is starved from the bias and has a 2-bit span trim that holds 1.4 to 1.8 ns; ``fracn``
       rounds the code with first-order error feedback.
     - dtc bench span_ns at every corner; fracn tests; model bench spur sweep with near-1.2 GHz words.
   * - R4
     - 5 % pump mismatch over a 1.3 ns PFD overlap gives 65 ps of static offset at ss_hot, so the
       locked error reaches 90 to 97 ps against 50 ps.
     - Misses lock_corners
     - Pump mismatch times PFD overlap is held under 15 ps (``charge_pump``, ``pfd``).
     - pump bench static and pulsed offset at both window ends; loop bench lock_corners.
   * - R5
     - The sign leaves the bbpd 0.3 ns after fb and is clocked into the LMS by the same edge, so it is
       paired with the wrong residue about half the time and g runs to its limit.
     - Misses LMS rows or sets cal_fail
     - ``fracn`` captures the sign on the falling fb edge and pairs it with the residue that set the
       code of the sampled edge.
     - ``fracn_tb`` pairing check; logic bench case near F = 1/2; transistor loop with pll_ctrl.
   * - R6
     - A gain word with 6 fractional bits wanders 0.41 % rms at g = 30, so one seed in four reads
       above 0.5 % after 20,000 cycles.
     - Misses dtc_gain_error
     - The gain word has 7 integer and 10 fractional bits and a fine step of 2^-10 (``fracn``, ``lms``).
     - Model bench dtc_gain_error over fixed seeds; logic bench fractional lock.
   * - R7
     - Bands of 2.9:1 reach only 1.02 GHz at ss_hot, and a ring stage at twice the minimum length is
       too slow for the 1.85 GHz top band.
     - Misses band_high_edge
     - Ring inverters at the minimum length, longer devices only in the starving path, bands of about
       3:1 at mid-window (``ring_osc``).
     - ring bench rows at every corner; crossings run (Crossing corners).
   * - R8
     - N = 12 with F = 0x8000 asks for 1.25 GHz; the loop rails and never locks, with no error shown.
     - Blocks lock
     - ``regs`` refuses N outside 8 to 12 and a load of N + F/65536 above 12, sets write_error and
       changes nothing else.
     - ``regs_tb``; logic bench case with N = 7, 13 and 12 with F = 1.
   * - R9
     - With g at 127.98 a residue near 1 rounds to code 128, which wraps to 0, and cal_fail never sets.
     - Misses logic_failures
     - ``fracn`` caps g at 127.0 and saturates the code at 127; ``lms`` sets cal_fail when g lies within
       one coarse step of a limit on three quarters of a 1024-update window.
     - ``lms_tb``; logic bench case where calibration cannot succeed.
   * - R10
     - N and F change in the ref domain at the instant that the fb edge captures them, so a change from
       11 to 12 can be taken as 15 for a cycle.
     - Margin, phase hits on every rate change
     - A shadow register in the fb domain loaded by a toggle synchronised by two fb flops, with the
       pair checked before it loads (``regs``).
     - ``regs_tb``; logic bench case writing N and F while locked.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Locked at 800 MHz, a write of N = 12 loads, but the sequencer has no path back to band search,
       so vctrl rails near 1 GHz and the loop never locks.
     - Blocks lock on every large rate change
     - A rate change loads N and F together, drops ``locked``, rescales g by the period ratio, slews
       within 2 % inside the present bracket and otherwise searches again (``sequencer``).
     - ``pll_ctrl_tb``; logic bench cases 800 to 1200 MHz and back, and a 1 % step.
   * - S2
     - At N = 10, F = 600, a held g goes stale with temperature, giving a -30 dBc spur after a 10 C
       rise.
     - Misses fractional_spur after warm-up
     - The LMS keeps running at near-integer words with the residue through a first-order high-pass
       as its regressor (``lms``).
     - Model bench spur case with a temperature and supply shift after calibration; logic bench F = 600.
   * - S3
     - A four-step binary search ends on the band next to the target, not the nearest.
     - Pump and buffer outside their range
     - Each band is counted at two held levels, and of two bracketing bands the one that centres the
       target better is kept (``band_search``).
     - ``band_search_tb``; logic bench targets just below each band's centre with each corner's ring
       data.
   * - S4
     - With the ring railed 0.58 % slow, windows read 254 or 255 of 256, so lock stays asserted while
       the loop slips.
     - Loss of lock undetected
     - One running fb-minus-ref count across windows; lock within one count, loss beyond two
       (``lock_detect``).
     - ``lock_detect_tb``; logic bench 0.3 % frequency-error case.
   * - S5
     - With a near-integer word programmed and nothing calibrated, lock is reported at the substitute
       calibration word.
     - Wrong clock rate reported as locked
     - ``locked`` rises only in run, once the programmed word itself has held internal lock for four
       windows (``sequencer``).
     - ``pll_ctrl_tb``; logic bench near-integer word after reset.

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The ff_cold locking run took 2090 s of CPU, over 30 minutes a corner, and CI took 46 minutes
       on 8 cores.
     - CI time, 2-core machines
     - The locking run is 1.4 us long, so that its last 20 reference cycles begin 2.7 of the closed
       loop's slowest time constants (447 ns at ss_hot) after the start (Design notes, Closed loop).
     - loop bench cpu_s, lock_run_cpu_s and settle_ns at every corner; CI wall time in the README.
   * - L2
     - At ss_hot band search kept a band whose lock point lay in the flat part of the ring curve
       (0.62 MHz bandwidth, 41 degrees).
     - Misses bandwidth_low and phase_margin
     - The ring's starving is driven by a degenerated transconductor, so its gain holds over the
       window; band search counts each band at vdd/3 and 2 vdd/3, held by the pump's two hold levels.
     - ring bench overlap_segment_min_pct at every corner; model bench sweep with 1.10 to 1.13 GHz
       in 1 MHz steps at ss_hot; logic bench 1.125 to 1.105 GHz.
   * - L3
     - A code changed after fb can land after the divider pulse ends at 1.2 GHz and ss_hot.
     - Wrong delays at high codes
     - ``fracn`` computes each code one fb cycle ahead and the DTC loads it into its own register on
       its output edge.
     - dtc_timing bench at 1.2 and 0.8 GHz at every corner; ``fracn_tb``.
   * - L4
     - The bbpd trim spanned -168 to +44 ps at tt and its bench failed on some sizings.
     - Centring loop out of range
     - An RC trim node with a mid-code replica on fb, centred on aligned edges at every corner.
     - bbpd bench trim range and step at every corner.
   * - L5
     - The preset vctrl from the ring bench missed the lock vctrl by 10 to 16 mV.
     - Model agreement, start error
     - The ring bench loads the ring as pll_analog does and solves with the loop's options.
     - loop bench preset_vctrl_error_mv at every corner.
   * - L6
     - A live code during band search at a fast trial band outlasts the divider pulse and swallows
       every fb edge.
     - Band search never ends
     - The code is held at 0 while hold is high; a ref-domain watchdog zeroes it and restarts band
       search when fb stops; the DTC clears its register when its output misses an edge.
     - dtc_timing bench largest code passing a 4-period pulse; logic bench ff_cold 0.9 to 1.195 GHz.
   * - L7
     - N and F written one at a time load an unintended rate between the writes.
     - Extra band searches, wrong rate locked
     - N and F are staged and applied together by LOAD in the control register.
     - ``regs_tb``; logic bench staged-word cases in both write orders.

Review of the control logic, model, corners and divider layout
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The model spread the DTC's delay noise as white edge noise up to half the reference rate, so
       only 0.28 to 0.30 of its rms reached the output, while the dtc bench measures bias-mirror
       flicker below the nbias pole near 20 MHz, of which about 0.92 passes the loop.
     - Jitter under-counted by up to 3.7 ps
     - The model bench takes the DTC's delay noise with its measured spectrum through the closed-loop
       response. The DTC bias filter that would cut the noise itself is not kept, because it left the
       DTC passing no edge for 1.5 to 2 µs after a fast supply ramp (Design notes, DTC).
     - Model bench jitter by source at every corner; bias bench rows bias_dtc_ready_1us and
       bias_dtc_ready_100us. The DTC's own noise stands open as dtc_noise in ``signoff/pending``.
   * - V2
     - The model-agreement figure compares responses to a locking run that starts 12 to 23 mV off the
       lock vctrl, so it measures the start state and the edge-by-edge fractional residue as well as
       the model.
     - model_agreement unmet or meaningless
     - Once the locking run has settled, the reference source delays its edges by 1 ns, and the model,
       started settled at the lock point, takes the same step. Both responses are averaged over five
       edges before the zero crossing, the undershoot and its time are compared (Design notes, Model
       and benches).
     - Loop bench row model_agreement, met with 17.86, 3.20 and 11.40 % at tt, ss_hot and ff_cold
       (loop bench with the extracted divider, CI-9, the clean-clone sign-off run of commit 950e6ae;
       19.73, 13.06 and 11.00 % in ``signoff sim`` on commit 7df21ad, before the model's C2 took the
       whole vctrl node).
   * - V4
     - The three sign-off corners paired slow devices with the hot end and fast devices with the cold
       end, so a pump hold string leaking at ff and 125 C, a DTC with 1.11 LSB INL at ss and -40 C,
       and a DTC bias too weak for code 127 at ff, high R and C, -40 C were held by no row.
     - Blocks fail inside the specification's range
     - The limits carry ss_cold and ff_hot as well, every row but the transistor loop's runs at five
       corners, the pump's hold string has a keeper and the DTC a 4-bit span trim.
     - Every block and model row at five corners in CI; the loop bench at ss_cold and ff_hot outside
       sign-off (README, Results); the crossing runs (Crossing corners). divider_moduli holds at all
       five corners in CI-9 since xmod_2's source moved to vss.
   * - V3
     - The sequencer read the live programmed word in its divide, compare and send steps, so a LOAD
       during the rate arithmetic was never seen as a mismatch. From 10.2, LOAD 10.25 and then 11.03
       60 reference cycles later ended in run with ``locked`` high and the gain 6.6 % off the word in
       use.
     - Fractional spur near -25 dBc
     - The word is taken into a register when the arithmetic starts and used through send, so a
       different programmed word starts a second pass (``sequencer``).
     - ``pll_ctrl_tb`` loads 20, 40, 60 and 100 cycles apart; logic bench case
       test_load_during_rate_change.
   * - V5
     - The flow gave fb a 3.333 ns high time, the divider's 4-cycle pulse at 1.2 GHz, while the DTC's
       output is high for 1.567 ns at 1.2 GHz at ss_hot, and the falling edge captures the sign.
     - Half-cycle paths timed too loosely
     - fb is constrained with the narrowest high time that the dtc_timing bench measures over the five
       corners (1.109 ns at ff_hot in CI-9, the clean-clone sign-off run of commit 950e6ae), and the
       bbpd centring step in ``lms`` is registered ahead of the trim add.
     - dtc_timing bench fb_high_ns_1g2 at every corner; flow bench rows, met with that high time in
       ``signoff sim`` of the flow on commit 950e6ae's logic (setup 0.291 and 0.321 ns, hold 0.524 and
       0.126 ns at the slow and fast library corners; Design notes, Logic flow).
   * - V6
     - fracn set p on fb, so p reached the divider about 4 ns after out at 1.35 GHz at ss_hot, while
       the extracted divider's capture window closes 4.1 to 4.2 ns after out there.
     - Miscounts on cycles where p0 falls
     - fracn gives p one step ahead, with the code of the same step, and the modulus register in
       ``pll_analog`` takes it on the divider's out edge, 0.30 to 0.57 ns after out. The modulus
       gate's xmod_2 holds m on vss, so a rising p no longer lifts m before p_n falls (at ss_cold
       that had cut the window to 1.39 ns).
     - p_window bench row divider_p_margin at five corners on the extracted divider (3.69 to
       4.54 ns, ``signoff sim`` at each corner on commit b33ee9e);
       ``fracn_tb`` and ``tests/test_fracn.py`` for p and code of one step; logic bench with the
       register modelled; loop bench lock rows.

Review of the five-corner design
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W4
     - Each ring stage node carried a 2 fF wire estimate, while the drawn divider's routes extract at
       16 to 22 fF a flip-flop output. With 8 fF on n1, n2 and osc, band 0 at vdd - 0.5 V gave
       1.151 GHz at ss_cold, under band_high_edge.
     - Misses band_high_edge once drawn
     - Each ring node, the DTC's x node and the ring buffer's output take 0.17 fF/um, the drawn
       divider's extracted capacitance per length, over the route the node needs (7.5, 7.5 and 10 fF on
       n1, n2 and osc). The fixed MIM is removed, the inverters are lvt, the starving mirrors 1:5.5 and
       the bank unit near 5.4 fF (Design notes, Ring oscillator, Wire estimates from the drawn divider).
     - Ring bench at every corner; single-level runs of its deck with every ring estimate doubled
       (band 0 at ss_hot 6.1 % above 1.2 GHz) and as estimated (band 15 at ff_cold 5.3 % under
       0.8 GHz).
   * - W6
     - At a fixed vctrl the ring ran 15 to 28 % faster at 125 °C than at -40 °C on slow silicon, so a
       slow die that locked at 0.8 GHz at -40 °C left its band after about 66 °C of warming.
     - Loss of lock and band search in run
     - The inverters are lvt, which removes the threshold-limited stage at ss. No band step in run and
       no bias temperature coefficient were added (Design notes, Ring oscillator, Temperature drift
       after band search).
     - Ring bench row band_drift_span at five corners (met at four, 136.3 °C at ff_cold, open as
       ``pll:spec:band_drift_span`` in ``signoff/pending``); logic bench cases test_ring_drift_ss and
       test_ring_drift_ff; model bench lock points over the ring's measured drift to each end of the
       range.
   * - W5
     - In the transistor loop at ss_hot, N = 10, F = 0x3333, the fb edge whose count differs from its
       neighbours' averaged -30.5 ps against about -10 ps for the other four over the last 40 cycles,
       and at a faster word the minority edge set the lock error at 45 ps. The pattern follows the
       modulus sequence, so the DTC and its LMS cannot cancel it, and the model's fractional spur did
       not contain it.
     - Lock error near its limit, spur under-counted
     - Not fixed in the divider. The divider bench measures the delay from ``fin`` to ``out`` after
       each modulus change on the extracted divider, and the model's spur sweep adds the measured
       delay to each fb edge from a committed per-corner table (``model/data/divider_delays.toml``,
       made by ``python3 -m model.data.divider_delays`` from the divider bench's output). The loop
       bench prints the mean phase error of each position of the fractional period over its last 40
       cycles.
     - divider bench row divider_delay_spread at five corners (22.4, 103.7, 18.9, 65.5 and 19.1 ps
       at tt, ss_hot, ff_cold, ss_cold and ff_hot against 5 ps, signoff sim on commit f8b973e, open
       as ``pll:spec:divider_delay_spread`` in ``signoff/pending``, the same in CI-9); model bench row
       fractional_spur with the divider's delays (-46.9, -36.4, -45.5, -38.9 and -42.7 dBc at tt,
       ss_hot, ff_cold, ss_cold and ff_hot in CI-9); loop bench figures position_0_error_ps to
       position_4_error_ps in CI-9, with xmod_2 on vss: the five positions span -9.9 to -7.4 ps at
       tt, -16.5 to -12.5 ps at ss_hot and -6.0 to 1.0 ps at ff_cold, where the minority edge had
       averaged -30.5 ps against about -10 ps at ss_hot.
   * - vctrl
     - The model took C2 from the filter alone, while the pump's tap gates and amplifier inputs and
       the ring's control transconductor add about 0.2 pF on vctrl, which lowers the phase margin.
     - Phase margin over-stated by about 1.5 degrees
     - The model bench adds the capacitance that pll_analog puts on vctrl beside its filter, from an
       .ac run of the whole top level at both window ends with the pump's switches at rest, the
       larger of the two. It reads 186 to 222 fF over the five corners.
     - loop_gain bench row loop_gain_margin and model bench row phase_margin at five corners, 54.0,
       51.3, 56.2, 51.9 and 56.5 degrees at tt, ss_hot, ff_cold, ss_cold and ff_hot in CI-9 with the
       lvt ring, against 56.0, 52.6, 57.9, 53.5 and 57.6 degrees with the filter alone in the
       clean-clone CI run of commit 13a0fcd. The loop bench's model takes the same load.
   * - W7
     - The ring noise sum dropped each transfer's sign, so the vbp side's bias noise cancelled over
       the cycle (at ss_cold −85.9 against −84.3 dBc/Hz at 1 MHz).
     - Jitter understated
     - Signed transfers from AC runs at each snapshot.
     - Model bench rows ring_isf_bias_vbp and ring_isf_bias_vbn.

   * - W1
     - The span trim was chosen once in CALIBRATE. Calibrated at ff_hot (trim 15) and then cooled to
       -40 °C, the DTC takes 3.195 ns at code 0 and 22.9 ps a code against a 3.36 ns divider pulse at
       1.19 GHz, so codes above about 7 are lost and the loop falls back to band search.
     - Lost fb edges, band search in run
     - The sequencer walks the span trim in run, one step a time, keeping the gain between 64.0 and
       the calibration limit of the word's N, with the gain rescaled by the leg-unit ratio and the
       trim crossing with it into the fb domain (``sequencer``, ``regs``, ``pll_ctrl``; Design notes,
       Control logic).
     - ``pll_ctrl_tb`` drift section; logic bench case test_dtc_temperature_drift (0 edges lost, trim
       8 to 2 and back, 524 edges lost on the former sequencer); dtc_timing bench row
       dtc_drift_margin, 0.527 to 0.711 ns at the five corners in CI-9 (Design notes, DTC).
   * - W2
     - After a rate change down to 0.8 GHz the gain sits at 121.7 to 125.1, and a DTC that then runs
       15 % faster needs a gain above the 127 cap, so the LMS stops there with ``cal_fail`` set.
     - Fractional spur near -25 dBc
     - The same walk raises the trim whenever the gain reaches the calibration limit of the word's N
       (112.0 at N = 8), so a rate change or a warming die leaves room under the cap.
     - Logic bench case test_rate_change_dtc_drift (gain within 0.13 % both ways, 9.3 % low on the
       former sequencer with the DTC faster); model bench rows drift_rate_spur and
       drift_rate_gain_error at five corners in CI-9 (-42.0 dBc at worst, and 0.255 to 0.815 %, over
       0.5 % at ss_cold and ff_hot with the DTC faster; read against the drifted DTC's own line, 0.072
       to 0.481 % on commit bf40f30, met with under 0.02 % to spare at ss_cold; Design
       notes, Drift gain error read against the undrifted line).
   * - W3
     - The bbpd centring stopped at the end of CALIBRATE, so the LMS ran against a decision point
       that moves with temperature, while the model bench kept the centring on.
     - Gain error and fractional spur
     - The centring runs in RUN once the loop has held its internal lock, and rests for four windows
       after a span step. The model's walk follows the same state.
     - ``pll_ctrl_tb`` 18 ps step in run; logic bench case test_bbpd_offset_step (gain within 0.11 %,
       6.0 % low on the former sequencer); model bench rows drift_bbpd_spur and
       drift_bbpd_gain_error at five corners in CI-9 (-43.1 dBc at worst, 0.040 to 0.102 %), with the
       decision point moving 2.0 to 37.4 ps over the temperature range; at ss_cold the same move with
       the centring stopped gives -26.2 dBc and 5.5 %.
