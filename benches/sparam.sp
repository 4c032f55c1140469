Distributed amplifier: S-parameters from 0.1 to 6 GHz and the operating point of each cell
* The ports are DC-blocked, as by an external bias tee, because the input sits at the gate bias.
* The bias cell feeds the replica and holds the gate line at the replica's gate through its buffer.


vdd VDD 0 {vdd}
xbias iref vb g1 g2 g3 VDD 0 bias
xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core
xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 in 1u
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 out port2 1u

.control
set num_threads=1
op
* DC current that the gate line draws from vb: the buffer's pass device less its sink
let gate_dc_ua = (@m.xbias.xpass.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbias.xsink.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print gate_dc_ua

* cells and drain sources
* The gate line takes no real DC current, but ngspice leaves a rounding error of tens of uA at
* the diodes, whose kit models have about 1 nohm of series resistance (gate_dc_ua above). The
* buffer holds the gate nodes' average at the replica's gate; the offset shows how well.
let buffer_offset_mv = ((v(g1) + v(g2) + v(g3)) / 3 - v(iref)) * 1e3
let vb_v = v(vb)
let gate1_v = v(g1)
let gate2_v = v(g2)
let gate3_v = v(g3)
let mirror_v = v(xcore.vp)
let drain1_v = v(d1)
let drain2_v = v(d2)
let drain3_v = v(d3)
let cell1_gm_ms = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let cell2_gm_ms = @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let cell3_gm_ms = @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let cell1_gds_ms = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e3
let cell2_gds_ms = @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e3
let cell3_gds_ms = @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e3
let cell1_headroom_v = v(d1) - @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cell2_headroom_v = v(d2) - @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cell3_headroom_v = v(d3) - @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let source1_gds_ms = @m.xcore.xsource1.msky130_fd_pr__pfet_01v8[gds] * 1e3
let source2_gds_ms = @m.xcore.xsource2.msky130_fd_pr__pfet_01v8[gds] * 1e3
let source3_gds_ms = @m.xcore.xsource3.msky130_fd_pr__pfet_01v8[gds] * 1e3
let source1_headroom_v = v(VDD) - v(d1) - abs(@m.xcore.xsource1.msky130_fd_pr__pfet_01v8[vdsat])
let source2_headroom_v = v(VDD) - v(d2) - abs(@m.xcore.xsource2.msky130_fd_pr__pfet_01v8[vdsat])
let source3_headroom_v = v(VDD) - v(d3) - abs(@m.xcore.xsource3.msky130_fd_pr__pfet_01v8[vdsat])
let source1_ma = @m.xcore.xsource1.msky130_fd_pr__pfet_01v8[id] * 1e3
let source2_ma = @m.xcore.xsource2.msky130_fd_pr__pfet_01v8[id] * 1e3
let source3_ma = @m.xcore.xsource3.msky130_fd_pr__pfet_01v8[id] * 1e3
let cell1_ma = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let cell2_ma = @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let cell3_ma = @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
print buffer_offset_mv vb_v gate1_v gate2_v gate3_v mirror_v drain1_v drain2_v drain3_v
print cell1_gm_ms cell2_gm_ms cell3_gm_ms cell1_gds_ms cell2_gds_ms cell3_gds_ms
print cell1_headroom_v cell2_headroom_v cell3_headroom_v
print cell1_ma cell2_ma cell3_ma source1_ma source2_ma source3_ma
print source1_gds_ms source2_gds_ms source3_gds_ms
print source1_headroom_v source2_headroom_v source3_headroom_v

* 50 MHz steps: index 8 is 0.5 GHz, 38 is 2 GHz, 58 is 3 GHz and 78 is 4 GHz
sp lin 119 0.1e9 6e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
let delay_ps = -deriv(cph(S_2_1)) / (2 * pi) * 1e12
let s21_min_db = vecmin(s21[8,58])
let s21_ripple_db = vecmax(s21[8,58]) - vecmin(s21[8,58])
let s11_max_db = vecmax(s11[8,58])
let s22_max_db = vecmax(s22[8,58])
let gd_spread_ps = vecmax(delay_ps[8,58]) - vecmin(delay_ps[8,58])
let s21_min_4g_db = vecmin(s21[8,78])
let s21_2g_db = s21[38]
print s21_min_db s21_ripple_db s11_max_db s22_max_db gd_spread_ps s21_min_4g_db s21_2g_db
wrdata sparameters.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
