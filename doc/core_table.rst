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
gate termination          ``sky130_fd_pr__res_generic_po``   2      2.02           1
drain termination         ``sky130_fd_pr__res_generic_po``   30     31.06          1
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
s21_min    dB   >= 4             7.32  8.77    5.33   7.84    4.32   9.05    6.26
flatness   dB   <= 2             1.70  1.03    2.64   2.53    4.08   0.77    1.05
s11_max    dB   <= -10           -12.9 -12.3   -13.3  -11.6   -11.1  -13.2   -14.3
s22_max    dB   <= -10 (stretch) -16.7 -16.0   -17.7  -15.3   -16.5  -15.9   -17.1
gd_spread  ps   <= 20 (stretch)  63    74      66     94      92     87      58
s21_min_4g dB   >= 4 (stretch)   5.49  7.14    3.21   5.40    1.21   8.74    5.06
esd_cap_n  fF   >= 300           373.8 360.4   388.9  410.2   442.0  304.0   328.4
esd_cap_p  fF   >= 300           345.7 327.5   362.6  351.0   389.7  302.2   334.0
idd        mA   <= 24            13.46 13.14   13.74  12.71   13.34  13.55   14.16
========== ==== ================ ===== ======= ====== ======= ====== ======= ======

Over 30 mismatch samples at tt, S21 at 2 GHz lies between 7.32 and 7.64 dB and the supply current between 12.99 and 14.37 mA.

Operating point by corner
-------------------------

========================= ===== ======= ====== ======= ====== ======= ======
Figure                    tt    tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
========================= ===== ======= ====== ======= ====== ======= ======
Cell 1 current (mA)       4.26  4.17    4.34   4.03    4.20   4.31    4.47
Source 1 current (mA)     1.32  1.00    1.68   1.03    1.71   0.86    1.63
Gate bias (V)             0.733 0.752   0.712  0.784   0.743  0.724   0.685
Mirror node (V)           0.256 0.157   0.405  0.112   0.361  0.218   0.459
Drain 1 (V)               0.714 0.711   0.714  0.667   0.672  0.739   0.750
Drain 3 (V)               0.654 0.658   0.647  0.610   0.598  0.690   0.690
Cell 3 Vds - Vdsat (V)    0.504 0.548   0.438  0.502   0.396  0.575   0.471
Source 3 Vsd - Vdsat (V)  0.399 0.428   0.361  0.474   0.408  0.402   0.319
Cell 1 gm (mS)            49.8  56.9    41.5   53.9    39.7   59.6    42.9
Cell 1 gds (mS)           1.93  2.20    1.64   1.86    1.45   2.65    1.88
Source 1 gds (mS)         0.87  0.80    0.92   0.57    0.69   1.11    1.32
Bias filter drop (mV)     46.7  45.2    49.6   55.6    61.2   37.1    40.8
Cascade - bench, S21 (dB) 0.037 0.034   0.039  0.039   0.042  0.024   0.030
Cascade - bench, S11 (dB) 0.045 0.035   0.063  0.028   0.050  0.080   0.090
========================= ===== ======= ====== ======= ====== ======= ======

Generated by ``railda core-table``; do not edit.
The devices come from ``designs/da.sized.yaml`` and the build's ``core_parts.yaml``.
The figures by corner come from the local run of signoff run signoff/da.toml on 2026-12-20.
The operating point and the cascade's deviation come from the local run of railda compare-linear on 2026-12-20.
