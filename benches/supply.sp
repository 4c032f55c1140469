Active core: supply current at the bench's reference current
* The reference current is an ideal source of this bench until the bias network exists. It is
* drawn from VDD, so the supply current includes it.

.param reference_current = 500u

vdd VDD 0 {vdd}
iref VDD iref {reference_current}
xcore g1 g2 g3 gt d1 d2 d3 dt iref VDD 0 da_core
xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines
cblock1 in 0 1u
cblock2 out 0 1u

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
.endc
.end
