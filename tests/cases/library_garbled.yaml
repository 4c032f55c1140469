inner_radius_um: 55
width_um: [10
