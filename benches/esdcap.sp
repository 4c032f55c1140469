ESD ladder: diode capacitance of each polarity, summed over the sections, at the corner's gate bias
* The amplifier, biased as in the sparam bench, sets the gate bias vb at this corner. A second
* ladder is then held at that bias with its VDD at the supply, and an AC drive on its gate nodes
* returns through VSS for the n diodes and through VDD for the p diodes.


vdd VDD 0 {vdd}
xbias iref vb g1 g2 g3 VDD 0 bias
xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core
xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines
cblock1 in 0 1u
cblock2 out 0 1u

vgates ladder_gates 0 dc 0 ac 1
vladder_vdd ladder_vdd 0 {vdd}
vladder_vss ladder_vss 0 0
xladder ladder_gates ladder_gates ladder_gates ladder_vdd ladder_vss esd_ladder

.control
set num_threads=1
op
* DC current that the gate line draws from vb: the buffer's pass device less its sink
let gate_dc_ua = (@m.xbias.xpass.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbias.xsink.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print gate_dc_ua
let gate_bias_v = v(g2)
print gate_bias_v
alter vgates dc = $&gate_bias_v
ac lin 1 1e9 1e9
let cap_n_ff = imag(i(vladder_vss)) / (2 * pi * 1e9) * 1e15
let cap_p_ff = imag(i(vladder_vdd)) / (2 * pi * 1e9) * 1e15
print cap_n_ff cap_p_ff
.endc
.end
