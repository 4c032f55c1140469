Bias cell: start-up from the zero-current state on VDD ramps of 10 ns, 1 us and 100 us, and at VDD's top
* The bias cell and the core run on a supply that ramps from 0 V to the corner's supply, from
* all nodes at 0 V (uic), so the reference starts in its zero-current state; one transient for
* each rise time, the rise set by alterparam. A fourth run holds VDD at its top from the start
* with the reference in its zero-current state there: the PMOS gates and the nodes that an off
* PMOS leaves at VDD start at VDD (hold = 1), every other node at 0 V. settle_us is the worst time
* over the runs from VDD reaching its top to the replica's current staying within 1% of its
* final value, zero where it is within 1% before VDD tops; a reference below half its design
* value at the end of a run gives 1000 us. startup_share_pct is the start-up device's current
* at the end of each run in percent of the reference current, worst over the runs, read at ng
* as the reference device's current less the mirror's: ng has no other DC path, and the figure
* needs no name of the start-up device, so a netlist without it prints one too; a reference
* below 1 nA gives 100%.
* The lines enter at DC only, as the spirals' resistance: their inductance rings at GHz from
* the all-zero start and holds the solver to picosecond steps, while the bias settles in
* microseconds. The ports are blocked at DC as in the other benches; without them the gate line
* floats while the bias is off, and the kit's diode artifact stopped the 100 us ramp of a
* reference without its start-up device with a timestep too small at tt. Each transient ends
* 10 us after VDD tops, the longest settling the row allows, so a reference that has not
* started by then ends below half its design value.

.param rise = 10n
.param hold = 0
vdd VDD 0 pwl(0 {hold * vdd} {rise} {vdd})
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
* the ports as in the other benches: a DC block (the bias tee's) to the 50 ohm source and load
cblock1 g1 in 1u
rsource in 0 50
cblock2 d3 out 1u
rload out 0 50
.param design_reference = 500u
vdesign design 0 {design_reference}
* zero-current state at VDD's top: the mirrors' gates and the nodes behind off PMOS devices
.ic v(xbias.pa)={hold * vdd} v(xbias.load)={hold * vdd} v(xbias.drive)={hold * vdd} v(xcore.vp)={hold * vdd} v(xcore.vdd_damped)={hold * vdd} v(d1)={hold * vdd} v(d2)={hold * vdd} v(d3)={hold * vdd} v(dt)={hold * vdd}

.control
set num_threads=1
* run 1: 10 ns ramp
save i(vsense) @m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id] design
tran 5n 10.01u 0 20n uic
let last = length(time) - 1
let current = i(vsense)
let final = current[last]
let outside = time * (abs(current - final) gt 0.01 * abs(final))
let settle = max((vecmax(outside) - 10e-9) * 1e6, 0)
if final < 0.5 * design[last]
  let settle = 1000
end
let reference = abs(@m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id])
let mirror = abs(@m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id])
let share = 100
if reference[last] > 1e-9
  let share = (reference[last] - mirror[last]) / reference[last] * 100
end
let final1_ua = final * 1e6
let settle1_us = settle
let share1_pct = share
print final1_ua settle1_us share1_pct
set settle1 = "$&settle"
set share1 = "$&share"
* run 2: 1 us ramp
alterparam rise = 1u
reset
save i(vsense) @m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id] design
tran 5n 11u 0 20n uic
let last = length(time) - 1
let current = i(vsense)
let final = current[last]
let outside = time * (abs(current - final) gt 0.01 * abs(final))
let settle = max((vecmax(outside) - 1e-6) * 1e6, 0)
if final < 0.5 * design[last]
  let settle = 1000
end
let reference = abs(@m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id])
let mirror = abs(@m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id])
let share = 100
if reference[last] > 1e-9
  let share = (reference[last] - mirror[last]) / reference[last] * 100
end
let final2_ua = final * 1e6
let settle2_us = settle
let share2_pct = share
print final2_ua settle2_us share2_pct
set settle2 = "$&settle"
set share2 = "$&share"
* run 3: 100 us ramp
alterparam rise = 100u
reset
save i(vsense) @m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id] design
tran 5n 110u 0 20n uic
let last = length(time) - 1
let current = i(vsense)
let final = current[last]
let outside = time * (abs(current - final) gt 0.01 * abs(final))
let settle = max((vecmax(outside) - 100e-6) * 1e6, 0)
if final < 0.5 * design[last]
  let settle = 1000
end
let reference = abs(@m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id])
let mirror = abs(@m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id])
let share = 100
if reference[last] > 1e-9
  let share = (reference[last] - mirror[last]) / reference[last] * 100
end
let final3_ua = final * 1e6
let settle3_us = settle
let share3_pct = share
print final3_ua settle3_us share3_pct
set settle3 = "$&settle"
set share3 = "$&share"
* run 4: held at VDD's top
alterparam rise = 1n
alterparam hold = 1
reset
save i(vsense) @m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id] design
tran 5n 10u 0 20n uic
let last = length(time) - 1
let current = i(vsense)
let final = current[last]
let outside = time * (abs(current - final) gt 0.01 * abs(final))
let settle = max(vecmax(outside) * 1e6, 0)
if final < 0.5 * design[last]
  let settle = 1000
end
let reference = abs(@m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id])
let mirror = abs(@m.xbias.xmirror_reference.msky130_fd_pr__pfet_01v8_lvt[id])
let share = 100
if reference[last] > 1e-9
  let share = (reference[last] - mirror[last]) / reference[last] * 100
end
let final4_ua = final * 1e6
let settle4_us = settle
let share4_pct = share
print final4_ua settle4_us share4_pct
set settle4 = "$&settle"
set share4 = "$&share"
* worst over the runs
let settle_us = max(max($settle1, $settle2), max($settle3, $settle4))
print settle_us
let startup_share_pct = max(max($share1, $share2), max($share3, $share4))
print startup_share_pct
.endc
.end
