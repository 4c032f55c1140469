Bias cell: reference current, the cells' current and gm, and their current under a DC load at the gate line
* The load is an ideal current source of this bench at g1, the gate node farthest from the
* termination: 200 uA drawn from the gate line, then 200 uA pushed into it, one operating point
* each. load_shift_pct is the larger change of the three cells' current over their unloaded one.

vdd VDD 0 {vdd}
xbias iref vb g1 g2 g3 VDD 0 bias
xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core
xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines
cblock1 in 0 1u
cblock2 out 0 1u
iload g1 0 dc 0

.control
set num_threads=1
op
let gate_dc_ua = (@m.xbias.xpass.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbias.xsink.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let iref_ua = @m.xbias.xmirror_replica.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let cell1_ma = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let cell2_ma = @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let cell3_ma = @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let cell1_gm_ms = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let cells_ma = cell1_ma + cell2_ma + cell3_ma
let buffer_offset_mv = ((v(g1) + v(g2) + v(g3)) / 3 - v(iref)) * 1e3
print gate_dc_ua iref_ua cell1_ma cell2_ma cell3_ma cell1_gm_ms buffer_offset_mv
* each operating point opens a plot of its own, so the unloaded current is carried as a variable
set unloaded = "$&cells_ma"
alter iload dc = 200u
op
let drawn_ma = (@m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e3
set drawn = "$&drawn_ma"
alter iload dc = -200u
op
let pushed_ma = (@m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e3
let drawn_pct = abs($drawn / $unloaded - 1) * 100
let pushed_pct = abs(pushed_ma / $unloaded - 1) * 100
let load_shift_pct = (drawn_pct + pushed_pct + abs(drawn_pct - pushed_pct)) / 2
print drawn_pct pushed_pct load_shift_pct
.endc
.end
