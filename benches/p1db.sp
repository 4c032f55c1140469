Distributed amplifier: input 1 dB compression at 2 GHz, over a drive that steps up in one transient
* The small-signal gain at 2 GHz comes first, from an ac analysis of this deck and its source.
* The transient then holds the drive at low_dbm for the lead-in and the first step, and from
* the second step on raises the source's available power by step_db a step from first_dbm.
* Each step settles for settle_time before its last whole periods are measured by
* benches/p1db.py, which finds P1dB against the small-signal gain and holds the low step's
* gain to it. The input is DC-blocked by 1 uF, as by an external bias tee. The output block
* is 20 pF, which recharges within a step when the drain level moves under drive, as a bias
* tee would in the steady state of a CW measurement.

* Nodes near 0 V rarely meet the default vntol of 1 uV behind the kit diodes' series
* resistance of about 1 nohm; 0.1 mV cuts the Newton iterations to a seventh. It is set here
* only, because in [spice] it kept the bias bench's operating point from converging at ss_cold.
.option vntol=1e-4

.param frequency = 2e9 low_dbm = -20 first_dbm = -14 step_db = 1 steps = 15
.param step_time = 5n settle_time = 3n lead_time = 2n

vdd VDD 0 {vdd}
xbias iref vb g1 g2 g3 VDD 0 bias
xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core
xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines

* EMF of amplitude sqrt(8 R P) for an available power P into R = 50 ohm; vsmall is the EMF of the ac analysis
bdrive emf 0 V = sqrt(0.4 * pow(10, (time < lead_time + step_time ? low_dbm : first_dbm + step_db * (floor((time - lead_time) / step_time) - 1)) / 10)) * sin(2 * pi * frequency * time)
vsmall emf source dc 0 ac 1
rsource source port1 50
cblock1 port1 in 1u
cblock2 out port2 20p
rload port2 0 50

* the schedule, read back by the post script
vschedule_frequency schedule_frequency 0 {frequency}
vschedule_low schedule_low 0 {low_dbm}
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
let low_dbm = v(schedule_low)
let first_dbm = v(schedule_first)
let step_db = v(schedule_step)
let steps = v(schedule_steps)
let step_time_s = v(schedule_step_time)
let settle_time_s = v(schedule_settle)
let lead_time_s = v(schedule_lead)
print frequency_hz low_dbm first_dbm step_db steps step_time_s settle_time_s lead_time_s
let cell1_vdsat_v = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cell2_vdsat_v = @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cell3_vdsat_v = @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cell1_vth_v = @m.xcore.xcell1.msky130_fd_pr__nfet_01v8_lvt[vth]
let cell2_vth_v = @m.xcore.xcell2.msky130_fd_pr__nfet_01v8_lvt[vth]
let cell3_vth_v = @m.xcore.xcell3.msky130_fd_pr__nfet_01v8_lvt[vth]
let source1_vdsat_v = abs(@m.xcore.xsource1.msky130_fd_pr__pfet_01v8[vdsat])
let source2_vdsat_v = abs(@m.xcore.xsource2.msky130_fd_pr__pfet_01v8[vdsat])
let source3_vdsat_v = abs(@m.xcore.xsource3.msky130_fd_pr__pfet_01v8[vdsat])
let supply_v = v(VDD)
print cell1_vdsat_v cell2_vdsat_v cell3_vdsat_v cell1_vth_v cell2_vth_v cell3_vth_v
print source1_vdsat_v source2_vdsat_v source3_vdsat_v supply_v
set frequency = "$&frequency_hz"
ac lin 1 $frequency $frequency
* transducer gain from a 1 V EMF into 50 ohm: S21 = 2 v(port2)
let small_signal_gain_db = db(2 * v(port2))
print small_signal_gain_db
* 50 points a period, resampled onto that grid for the FFT
tran 10p 77n 0 10p
linearize v(port2) v(d1) v(d2) v(d3) v(g1) v(g2) v(g3)
wrdata p1db.dat v(port2) v(d1) v(d2) v(d3) v(g1) v(g2) v(g3)
.endc
.end
