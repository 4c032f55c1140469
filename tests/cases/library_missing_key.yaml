inner_radius_um: 55
width_um: 10
lead_um: 20
turns: [1.0, 1.5]
