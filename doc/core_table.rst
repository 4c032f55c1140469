Devices
-------

========================= ================================== ====== ====== ======= ==========
Instance                  Device                             W (um) L (um) Fingers Multiplier
========================= ================================== ====== ====== ======= ==========
cell1, cell2, cell3       ``sky130_fd_pr__nfet_01v8_lvt``    200    0.18   20      1
source1, source2, source3 ``sky130_fd_pr__pfet_01v8``        400    0.18   40      1
replica                   ``sky130_fd_pr__nfet_01v8_lvt``    20     0.18   2       1
sink                      ``sky130_fd_pr__nfet_01v8_lvt``    20     0.18   2       1
mirror                    ``sky130_fd_pr__pfet_01v8``        80     0.18   8       1
ladder n1                 ``sky130_fd_pr__diode_pw2nd_05v5`` 13.64  13.64          1
ladder n2                 ``sky130_fd_pr__diode_pw2nd_05v5`` 11.125 11.125         1
ladder n3                 ``sky130_fd_pr__diode_pw2nd_05v5`` 7.845  7.845          1
ladder p1                 ``sky130_fd_pr__diode_pd2nw_05v5`` 16.485 16.485         1
ladder p2                 ``sky130_fd_pr__diode_pd2nw_05v5`` 13.405 13.405         1
ladder p3                 ``sky130_fd_pr__diode_pd2nw_05v5`` 9.4    9.4            1
gate termination          ``sky130_fd_pr__res_generic_po``   2      1.37           1
drain termination         ``sky130_fd_pr__res_generic_po``   30     27.33          1
bias filter               ``sky130_fd_pr__res_generic_po``   1      19.59          1
vdd damping               ``sky130_fd_pr__res_generic_po``   20     2.07           1
gate padding1             ``sky130_fd_pr__cap_mim_m3_1``     5.71   5.71           1
gate padding2             ``sky130_fd_pr__cap_mim_m3_1``     4.47   4.47           1
gate padding3             ``sky130_fd_pr__cap_mim_m3_1``     14.89  14.89          1
drain padding1            ``sky130_fd_pr__cap_mim_m3_1``     20.15  20.15          1
drain padding2            ``sky130_fd_pr__cap_mim_m3_1``     17.19  17.19          1
drain padding3            ``sky130_fd_pr__cap_mim_m3_1``     22.14  22.14          1
vb decoupling             ``sky130_fd_pr__cap_mim_m3_1``     29.34  29.34          23
vp decoupling             ``sky130_fd_pr__cap_mim_m3_1``     28.72  28.72          6
vdd decoupling damped     ``sky130_fd_pr__cap_mim_m3_1``     29.85  29.85          20
vdd decoupling            ``sky130_fd_pr__cap_mim_m3_1``     25.67  25.67          3
========================= ================================== ====== ====== ======= ==========

Figures by corner
-----------------

========== ==== ================ ===== ======= ====== ======= ====== ======= ======
Row        Unit Limit            tt    tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
========== ==== ================ ===== ======= ====== ======= ====== ======= ======
s21_min    dB   >= 4             7.55  8.26    5.60   8.20    4.56   7.41    5.81
flatness   dB   <= 2             0.34  1.14    0.99   0.74    2.58   2.67    0.92
s11_max    dB   <= -10           -16.5 -16.0   -16.8  -14.6   -15.4  -18.1   -18.6
s22_max    dB   <= -10 (stretch) -17.5 -16.7   -18.5  -15.5   -16.6  -16.0   -17.8
gd_spread  ps   <= 20 (stretch)  94    110     72     93      71     132     95
s21_min_4g dB   >= 4 (stretch)   6.00  7.69    3.66   5.93    1.63   7.41    5.54
esd_cap_n  fF   >= 300           373.7 360.3   388.8  410.1   441.9  304.0   328.3
esd_cap_p  fF   >= 300           345.7 327.6   362.7  351.1   389.8  302.3   334.1
p1db       dBm  >= -6            -6.70 -7.67   -5.91  -7.68   -5.93  -7.54   -5.82
idd        mA   <= 24            13.74 13.47   13.98  13.04   13.59  13.89   14.40
========== ==== ================ ===== ======= ====== ======= ====== ======= ======

Over 30 mismatch samples at tt, S21 at 2 GHz lies between 7.65 and 7.99 dB and the supply current between 13.26 and 14.68 mA.

Gain at 2 GHz by corner
-----------------------

================================== ===== ======= ====== ======= ====== ======= ======
Figure                             tt    tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
================================== ===== ======= ====== ======= ====== ======= ======
S21, sparam bench (dB)             7.77  9.22    5.79   8.25    4.72   10.03   6.72
Lowest-drive gain, p1db bench (dB) 7.71  9.22    5.79   8.25    4.70   9.95    6.73
p1db less sparam (dB)              -0.05 0.00    0.00   -0.01   -0.02  -0.09   0.01
================================== ===== ======= ====== ======= ====== ======= ======

Operating point by corner
-------------------------

========================= ===== ======= ====== ======= ====== ======= ======
Figure                    tt    tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
========================= ===== ======= ====== ======= ====== ======= ======
Cell 1 current (mA)       4.36  4.29    4.42   4.14    4.29   4.43    4.56
Source 1 current (mA)     1.29  0.97    1.65   1.01    1.68   0.83    1.59
Gate bias (V)             0.734 0.753   0.713  0.785   0.744  0.725   0.686
Mirror node (V)           0.256 0.157   0.405  0.112   0.361  0.218   0.460
Drain 1 (V)               0.747 0.745   0.746  0.704   0.706  0.771   0.780
Drain 3 (V)               0.684 0.689   0.676  0.644   0.629  0.719   0.717
Cell 3 Vds - Vdsat (V)    0.534 0.578   0.466  0.535   0.426  0.604   0.497
Source 3 Vsd - Vdsat (V)  0.369 0.397   0.333  0.440   0.378  0.374   0.293
Cell 1 gm (mS)            50.4  57.8    42.0   54.8    40.2   60.5    43.4
Cell 1 gds (mS)           1.94  2.22    1.64   1.87    1.44   2.68    1.89
Source 1 gds (mS)         0.87  0.79    0.93   0.57    0.70   1.08    1.31
Bias filter drop (mV)     46.7  45.2    49.7   55.7    61.2   37.2    40.8
Cascade - bench, S21 (dB) 0.036 0.034   0.037  0.037   0.040  0.040   0.032
Cascade - bench, S11 (dB) 0.280 0.300   0.229  0.321   1.220  0.203   0.141
========================= ===== ======= ====== ======= ====== ======= ======

Generated by ``railda core-table``; do not edit.
The devices come from ``designs/da.sized.yaml`` and the build's ``core_parts.yaml``.
The figures by corner and the p1db bench's gain come from the local run of signoff run signoff/da.toml on 2026-12-21.
S21 of the sparam bench, the operating point and the cascade's deviation come from the local run of railda compare-linear on 2026-12-21.
