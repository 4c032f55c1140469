Distributed amplifier: input 1 dB compression at 2 GHz, over a drive that steps up in one transient
* After a lead-in of 10 ns at the lowest drive, the source's available power rises by 1 dB every
* 7 ns, and each step settles for 4.5 ns before its last 2.5 ns (five periods) are measured by
* benches/p1db.py. The bias nodes and the mirror settle within a few ns. The input is DC-blocked
* by 1 uF, as by an external bias tee. The output block is 20 pF, which recharges within a step
* when the drain level moves under drive, as a bias tee would in the steady state of a CW
* measurement. The bias cell feeds the replica; its buffer's loop is far slower than a step.

.param frequency = 2e9 first_dbm = -16 step_db = 1 steps = 22 step_time = 7n settle_time = 4.5n lead_time = 10n

vdd VDD 0 {vdd}
xbias iref vb g1 g2 g3 VDD 0 bias
xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core
xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines

* EMF of amplitude sqrt(8 R P) for an available power P into R = 50 ohm
bdrive source 0 V = sqrt(0.4 * pow(10, (first_dbm + step_db * floor(max(time - lead_time, 0) / step_time)) / 10)) * sin(2 * pi * frequency * time)
rsource source port1 50
cblock1 port1 in 1u
cblock2 out port2 20p
rload port2 0 50

* the schedule, read back by the post script
vschedule_frequency schedule_frequency 0 {frequency}
vschedule_first schedule_first 0 {first_dbm}
vschedule_step schedule_step 0 {step_db}
vschedule_steps schedule_steps 0 {steps}
vschedule_step_time schedule_step_time 0 {step_time}
vschedule_settle schedule_settle 0 {settle_time}
vschedule_lead schedule_lead 0 {lead_time}

.control
set num_threads=1
op
* DC current that the gate line draws from vb: the buffer's pass device less its sink
let gate_dc_ua = (@m.xbias.xpass.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbias.xsink.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print gate_dc_ua
let frequency_hz = v(schedule_frequency)
let first_dbm = v(schedule_first)
let step_db = v(schedule_step)
let steps = v(schedule_steps)
let step_time_s = v(schedule_step_time)
let settle_time_s = v(schedule_settle)
let lead_time_s = v(schedule_lead)
print frequency_hz first_dbm step_db steps step_time_s settle_time_s lead_time_s
let cell1_vdsat_v = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cell2_vdsat_v = @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cell3_vdsat_v = @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let source1_vdsat_v = abs(@m.xcore.xsource1.msky130_fd_pr__pfet_01v8[vdsat])
let source2_vdsat_v = abs(@m.xcore.xsource2.msky130_fd_pr__pfet_01v8[vdsat])
let source3_vdsat_v = abs(@m.xcore.xsource3.msky130_fd_pr__pfet_01v8[vdsat])
let supply_v = v(VDD)
print cell1_vdsat_v cell2_vdsat_v cell3_vdsat_v source1_vdsat_v source2_vdsat_v source3_vdsat_v supply_v
* 50 points a period, resampled onto that grid for the FFT
tran 10p 164n 0 10p
linearize v(port2) v(d1) v(d2) v(d3)
wrdata p1db.dat v(port2) v(d1) v(d2) v(d3)
.endc
.end
