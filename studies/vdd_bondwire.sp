Supply impedance at the on-chip VDD node: 1 nH bond wire against 40 pF of decoupling
* Source network: ideal supply, bond wire with its share of the 0.5 ohm loop loss.
* A 1 A AC current into the chip node reads the supply impedance as a voltage.

.param lbond=1n rbond=0.25 cdec=40p resr=0.25 rdamp=5 cdamp_share=0.9

* undamped: all decoupling at the loop's own loss
vsup1 sup1 0 1.2
lb1 sup1 mid1 {lbond}
rb1 mid1 chip1 {rbond}
cd1 chip1 esr1 {cdec}
re1 esr1 0 {resr}
i1 0 chip1 ac 1

* damped: 5 ohm in series with 90% of the decoupling
vsup2 sup2 0 1.2
lb2 sup2 mid2 {lbond}
rb2 mid2 chip2 {rbond}
cd2a chip2 esr2a {cdec*cdamp_share}
rd2 esr2a 0 {rdamp}
cd2b chip2 esr2b {cdec*(1-cdamp_share)}
re2 esr2b 0 {resr}
i2 0 chip2 ac 1

.control
set ngbehavior=hsa
ac lin 2901 0.1g 3.0g
let z1 = mag(v(chip1))
let z2 = mag(v(chip2))
* reflection of the backward drain wave at the 50 ohm termination returned to VDD
let g1 = mag(v(chip1) / (100 + v(chip1)))
let g2 = mag(v(chip2) / (100 + v(chip2)))
meas ac zpeak_undamped max z1 from=0.5g to=3g
meas ac zpeak_damped max z2 from=0.5g to=3g
meas ac gamma_undamped max g1 from=0.5g to=3g
meas ac gamma_damped max g2 from=0.5g to=3g
* S21 bump where the reflected backward wave adds in phase
let bump_undamped = 20*log10(1 + gamma_undamped)
let bump_damped = 20*log10(1 + gamma_damped)
print bump_undamped bump_damped
.endc
.end
