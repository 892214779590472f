* behavioural charge-pump loop

* loop settings
.param vdd=1.8 fref=100e6 ndiv=10 fword=13107
.param fout={fref*(ndiv + fword/65536)}
.param f0=1.02e9 v0=0.9 kvco={0.3*1.02e9}
.param icp=30u mismatch=0 rz=12k c1=33p c2=2.2p
.param vstart=0.85 tref0=2.5n
.param tclock=320p treset=263p tclear=178p

* reference clock, edges on breakpoints
vref refa 0 pulse(0 {vdd} {tref0} 1p 1p {0.5/fref} {1/fref})
aref [refa] [ref] toref
.model toref adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* oscillator as a phase integrator, phase in cycles
bfreq 0 phase i={f0 + kvco*(v(vctrl) - v0)}
cphase phase 0 1
bsquare vcoa 0 v={vdd/2*(1 + tanh(20*sin(2*pi*v(phase))))}
avco [vcoa] [vco] tovco
.model tovco adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* N/N+1 counter, tables written by pll/benches/loop_behavioural.py
adivider [carry] vco null [count] divider
.model divider d_state(clk_delay=20p reset_delay=20p state_file="loop_behavioural_divider.txt" reset_state=5)

* accumulator stepped in the low half of each count
aclockn count countn clockinverter
.model clockinverter d_inverter(rise_delay=1p fall_delay=1p)
aclockd countn update clockdelay
.model clockdelay d_buffer(rise_delay=2n fall_delay=2n)
aaccumulator null update null [carry c0 c1 c2 c3 c4 c5 c6] accumulator
.model accumulator d_state(clk_delay=20p reset_delay=20p state_file="loop_behavioural_accumulator.txt" reset_state=0)

* DTC as a ramp started by the count edge, compared with the code
acode [count c0 c1 c2 c3 c4 c5 c6] [counta c0a c1a c2a c3a c4a c5a c6a] tocode
.model tocode dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
bramp 0 ramp i={fout}*v(counta) - 1e10*(1 - v(counta))*v(ramp)
cramp ramp 0 1
* Offset the threshold by 0.05 of a period so that code 0 still waits for the ramp to start.
bthreshold threshold 0 v=0.05 + (v(c0a) + 2*v(c1a) + 4*v(c2a) + 8*v(c3a) + 16*v(c4a) + 32*v(c5a) + 64*v(c6a))/128
bcompare fba 0 v={vdd/2}*(1 + tanh(50*(v(ramp) - v(threshold))))
afb [fba] [fb] tofb
.model tofb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* tristate detector, delays fitted to the transistor pfd at tt
ahigh high tiehigh
.model tiehigh d_pullup(load=0)
aup high ref null reset up null pdflop
adn high fb null reset dn null pdflop
.model pdflop d_dff(clk_delay={tclock} set_delay={tclear} reset_delay={tclear} rise_delay=1p fall_delay=1p ic=0)
aboth [up dn] both bothgate
.model bothgate d_and(rise_delay=30p fall_delay=30p)
adelay both reset resetdelay
.model resetdelay d_buffer(rise_delay={treset - 30p} fall_delay={treset - 30p})

* pump switches as gated currents
aswitch [up dn] [upa dna] toswitch
.model toswitch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bpump 0 vctrl i={icp*(1 + mismatch/2)}*v(upa) - {icp*(1 - mismatch/2)}*v(dna)

* loop filter
rz vctrl zero {rz}
c1 zero 0 {c1}
c2 vctrl 0 {c2}

* start off lock in phase and frequency
.ic v(phase)=0.25 v(vctrl)={vstart} v(zero)={vstart} v(ramp)=0

* Limit the step to 2 ps because the oscillator and DTC edges reach the logic at the first time point past their crossing.
.options method=trap
.control
set num_threads=1
tran 1n 2u 0 2p uic
eprint ref fb > loop_behavioural_edges.txt
linearize v(vctrl)
wrdata loop_behavioural_vctrl.dat v(vctrl)
.endc
.end
