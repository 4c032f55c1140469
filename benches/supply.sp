Active core and bias cell: supply current and the reference current
* The bias cell's reference is drawn from VDD with the core, so the supply current includes the
* reference, its buffer and its start-up. iref_ua is the current of the branch into the replica,
* and iref_dev_pct its deviation from the design value below, which is the sized design's.

.param design_reference = 500u

vdd VDD 0 {vdd}
vdesign design 0 {design_reference}
xbias iref vb g1 g2 g3 VDD 0 bias
xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core
xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines
cblock1 in 0 1u
cblock2 out 0 1u

.control
set num_threads=1
op
* DC current that the gate line draws from vb: the buffer's pass device less its sink
let gate_dc_ua = (@m.xbias.xpass.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbias.xsink.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print gate_dc_ua
let idd_ma = -i(vdd) * 1e3
let iref_ua = @m.xbias.xmirror_replica.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let design_ua = v(design) * 1e6
let iref_dev_pct = (iref_ua / design_ua - 1) * 100
print idd_ma iref_ua iref_dev_pct
.endc
.end
