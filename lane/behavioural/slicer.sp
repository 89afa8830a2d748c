* behavioural slicer: ideal sampler at the rising clk edge, 300 ps to the SR output
* (B-source expressions name no supply node: ngspice substitutes the header's .param vdd
* for a node named vdd inside nested subcircuits; logic threshold 0.6 V, outputs 1.2 V)
.subckt slicer inp inn refp refn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
Bd d vss V = ((V(inp)-V(inn)) - (V(refp)-V(refn))) > 0 ? 1 : 0
Ac [d clk] [dd dclk] adc
Af dd dclk NULL NULL q qb ff
Ao [q qb] [op on] dac
Bp outp vss V = 1.2*V(op)
Bn outn vss V = 1.2*V(on)
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model ff d_dff(clk_delay=300e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
.ends slicer
