# Control logic in the transistor loop

The loop bench runs the RTL of pll_ctrl inside ngspice through the XSPICE d_cosim model and Icarus Verilog. The wrapper pll_ctrl_loop.sv takes the preset (N, F, band, gain word, bbpd trim and span trim) as parameters at compile time and packs the ports into one input vector and one output vector, because d_cosim maps each vector onto the Verilog ports in declaration order, the first node onto the most significant bit.

| Net | Direction | Meaning |
|---|---|---|
| ref, fb | in | reference and feedback clocks (fb is the DTC output) |
| rst_n | in | active-low asynchronous reset |
| sign | in | bbpd decision |
| b3 … b0, hold, hsel | out | ring band, pump hold and its bracket level |
| p2 … p0 | out | modulus select, M = 8 + 4·p2 + 2·p1 + p0 |
| c6 … c0 | out | DTC code, taken by the DTC's own register on its output edge |
| s3 … s0, t5 … t0 | out | DTC span trim and bbpd trim |
| locked, cal_fail | out | status |

Once rst_n rises, the wrapper writes the preset registers through the register port on a clock of its own (10 ps a phase) that drives both clock inputs of pll_ctrl, and then starts it with CONTROL = START|PRESET. It hands the clock inputs to ref and fb while both are low, so the hand-over makes no edge. During those few nanoseconds the outputs show the preset, so the analog starts as it would with static controls. From then on every output comes from pll_ctrl itself, in its run state with the LMS at its fine step.

## Use

`pll.cosim.ctrl_harness(folder, preset)` compiles the wrapper into `folder` and returns the SPICE lines for the bridges and the d_cosim instance. `preset` holds n, f, band, gain_word (the 7.10 word), bbpd_trim and s_trim. The deck must define the parameter vdd and run ngspice in `folder`, because ngspice lowers the case of the sim_args path.

The wrapper fracn_loop.sv serves fracn's own tests (`pll.cosim.harness`), with n, f and the gain word fixed at compile time.

## Cautions

- Hold rst_n low for the first nanosecond of every run. The registers stay X until a reset is seen.
- The adc_bridge on fb moves each edge by up to one time step, so it must feed the logic only and never an analog timing path.
- The outputs are dac_bridge sources with 50 ps edges, 100 ps after the adc_bridge sees the clock cross vdd/2, so drive the block inputs from them through kit inverters as for any digital input.
