# fracn in the transistor loop

The loop benches run the RTL of fracn inside ngspice through the XSPICE d_cosim model and Icarus Verilog. The wrapper fracn_loop.sv fixes n, f and the gain word at compile time and packs the ports into one input vector and one output vector, because d_cosim maps each vector onto the Verilog ports in declaration order. The sign capture outputs stay inside the wrapper.

| Net | Direction | Meaning |
|---|---|---|
| fb | in | feedback clock, the DTC output |
| rst_n | in | active-low asynchronous reset |
| sign | in | bbpd decision |
| p0, p1, p2 | out | modulus select, M = 8 + 4·p2 + 2·p1 + p0 |
| c0 … c6 | out | DTC code, c6 the MSB |

## Use

`pll.cosim.harness(folder, n, f, gain)` compiles the wrapper into `folder` and returns the SPICE lines for the bridges and the d_cosim instance. Give the gain in codes per unit residue (80.3, for example); it is rounded to the 7.10 word. The compile command is:

    iverilog -g2012 -s fracn_loop -Pfracn_loop.N=10 -Pfracn_loop.F=13107 -Pfracn_loop.GAIN=82227 \
        -o FOLDER/fracn_n10_f3333_g14133.vvp benches/cosim/fracn_loop.sv rtl/fracn.sv

The deck must define the parameter vdd. The outputs are dac_bridge sources with 50 ps edges, 100 ps after the adc_bridge sees fb cross vdd/2, so drive the block inputs from them through kit inverters as for any digital input. `pll.cosim.sequence(n, f, word, edges)` gives the (p, code) that follow each rising fb edge after reset, for comparison with a run.

## Cautions

- Hold rst_n low at the start of every run. The registers stay X until a reset is seen, and the outputs then sit at 0 V.
- The adc_bridge on fb moves each edge by up to one time step, so it must feed the logic only and never an analog timing path.
- ngspice lowers the case of the sim_args path, so the compile folder must have no capital letters (`compile_loop` refuses one). Signoff links an absolute sim_args path under the project root into the run folder, so a deck bench can name the .vvp file by its absolute path.
