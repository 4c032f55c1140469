# A sized design of the plain cell, kept as a test input: the default design up to step 7b.
# Written by railda size from designs/da.yaml (design.size with design.PLAIN_CORE and the least_capacitance rule at Z0).
specification: designs/da.yaml
cell:
  length_um: 0.18
  finger_width_um: 10.0
  fingers: 20
replica:
  fingers: 2
reference_current_ua: 500.0
sources:
  length_um: 0.18
  finger_width_um: 10.0
  fingers: 40
mirror:
  fingers: 8
decoupling:
  vb_pf: 40.0
  vp_pf: 10.0
  vdd_pf: 40.0
  vdd_damping_ohm: 5.0
  vdd_damped_share: 0.9
terminations:
  kind: generic
  gate_ohm: 34.0
  drain_ohm: 44.0
  drain_return: vdd
feed:
  kind: fixed
cell_form:
  kind: plain
bias:
  reference:
    fingers: 1
    pair_ratio: 4
  resistor:
    width_um: 5.73
    length_um: 2.4
  mirror:
    length_um: 0.5
    finger_width_um: 5.0
    fingers: 4
  startup:
    width_um: 1.0
    length_um: 0.5
    pull_up_ohm: 200000.0
  buffer:
    pair:
      length_um: 0.5
      finger_width_um: 5.0
      fingers: 2
    load:
      length_um: 1.0
      finger_width_um: 5.0
      fingers: 6
    tail_width_um: 8.0
    pass:
      length_um: 0.5
      finger_width_um: 5.0
      fingers: 48
    sink_fingers: 3
    compensation_pf: 10.0
    sense_ohm: 60000.0
bias_v:
  tt:
    vb: 0.7478
    vp: 0.2463
  tt_cold:
    vb: 0.7436
    vp: 0.1694
  tt_hot:
    vb: 0.7505
    vp: 0.3726
  ss_cold:
    vb: 0.7603
    vp: 0.1361
  ss_hot:
    vb: 0.7639
    vp: 0.3452
  ff_cold:
    vb: 0.7321
    vp: 0.2143
  ff_hot:
    vb: 0.7428
    vp: 0.409
diodes:
  n:
  - width_um: 13.7
    length_um: 13.7
  - width_um: 11.17
    length_um: 11.17
  - width_um: 7.88
    length_um: 7.88
  p:
  - width_um: 16.56
    length_um: 16.56
  - width_um: 13.47
    length_um: 13.47
  - width_um: 9.44
    length_um: 9.44
gate_spirals:
- spiral_t1p5
- spiral_t3p5
- spiral_t1p5
- spiral_t3p0
drain_spirals:
- spiral_t3p0
- spiral_t3p0
- spiral_t3p5
- spiral_t3p0
line_ends:
  gate_port:
    kind: whole
  gate_termination:
    kind: whole
  drain_termination:
    kind: whole
  drain_port:
    kind: whole
line_choice:
  rule: least_capacitance
  least_gate_share: 1.0
least_diode_capacitance:
  n:
    capacitance_ff: 303.4
    corner: ff_cold
  p:
    capacitance_ff: 303.12
    corner: ff_cold
