Bias cell: start-up from the zero-current state on VDD ramps of 10 ns, 1 us and 100 us
* The bias cell and the core run on a supply that ramps from 0 V to the corner's supply, from
* all nodes at 0 V (uic), so the reference starts in its zero-current state; one transient for
* each rise time, the rise set by alterparam. settle_us is the worst time over the ramps from
* VDD reaching its top to the replica's current staying within 1% of its final value, zero
* where it is within 1% before VDD tops; a
* reference that never leaves zero gives 1000 us. startup_share_pct is the start-up device's
* current at the end of each run in percent of the reference current, worst over the ramps.
* The lines enter at DC only, as the spirals' resistance: their inductance rings at GHz from
* the all-zero start and holds the solver to picosecond steps, while the bias settles in
* microseconds. Each transient ends 10 us after VDD tops, the longest settling the row allows,
* so a reference that has not started by then ends below half its design value.

.param rise = 10n
vdd VDD 0 pwl(0 0 {rise} {vdd})
xbias iref_out vb g1 g2 g3 VDD 0 bias
vsense iref_out iref 0
xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core
* the lines at DC: each spiral's resistance, about 2 ohm
rgate1 g1 g2 2
rgate2 g2 g3 2
rgate3 g3 gt 2
rdrain1 d1 d2 2
rdrain2 d2 d3 2
rdrain3 d3 dt 2
.param design_reference = 500u
vdesign design 0 {design_reference}

.control
set num_threads=1
save i(vsense) @m.xbias.xstartup.msky130_fd_pr__nfet_03v3_nvt[id] design
tran 5n 10.01u 0 20n uic
let last = length(time) - 1
let current = i(vsense)
let final = current[last]
let outside = time * (abs(current - final) gt 0.01 * abs(final))
let settle = max((vecmax(outside) - 10e-9) * 1e6, 0)
if final < 0.5 * design[last]
  let settle = 1000
end
let final1_ua = final * 1e6
let settle1_us = settle
print final1_ua settle1_us
set settle1 = "$&settle"
* the start-up device last: a netlist without it still prints the settling
let startup = @m.xbias.xstartup.msky130_fd_pr__nfet_03v3_nvt[id]
let share = startup[last] / final * 100
let share1_pct = share
print share1_pct
set share1 = "$&share"
alterparam rise = 1u
reset
save i(vsense) @m.xbias.xstartup.msky130_fd_pr__nfet_03v3_nvt[id] design
tran 5n 11u 0 20n uic
let last = length(time) - 1
let current = i(vsense)
let final = current[last]
let outside = time * (abs(current - final) gt 0.01 * abs(final))
let settle = max((vecmax(outside) - 1e-6) * 1e6, 0)
if final < 0.5 * design[last]
  let settle = 1000
end
let final2_ua = final * 1e6
let settle2_us = settle
print final2_ua settle2_us
set settle2 = "$&settle"
* the start-up device last: a netlist without it still prints the settling
let startup = @m.xbias.xstartup.msky130_fd_pr__nfet_03v3_nvt[id]
let share = startup[last] / final * 100
let share2_pct = share
print share2_pct
set share2 = "$&share"
alterparam rise = 100u
reset
save i(vsense) @m.xbias.xstartup.msky130_fd_pr__nfet_03v3_nvt[id] design
tran 5n 110u 0 20n uic
let last = length(time) - 1
let current = i(vsense)
let final = current[last]
let outside = time * (abs(current - final) gt 0.01 * abs(final))
let settle = max((vecmax(outside) - 100e-6) * 1e6, 0)
if final < 0.5 * design[last]
  let settle = 1000
end
let final3_ua = final * 1e6
let settle3_us = settle
print final3_ua settle3_us
set settle3 = "$&settle"
* the start-up device last: a netlist without it still prints the settling
let startup = @m.xbias.xstartup.msky130_fd_pr__nfet_03v3_nvt[id]
let share = startup[last] / final * 100
let share3_pct = share
print share3_pct
set share3 = "$&share"
* worst over the ramps
let settle_us = max(max($settle1, $settle2), $settle3)
print settle_us
let startup_share_pct = max(max($share1, $share2), $share3)
print startup_share_pct
.endc
.end
