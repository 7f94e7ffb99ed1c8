* freshtrim bench fixture

* supplies and grounds, each through a source for its current
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0
Vdvss dvss 0 0

* The load, the bias current and the vcm source are parameters, which the
* datasheet runs sweep
.param cload=2p bias_current=10u rvcm=1k

* common-mode reference through 1 kOhm
Vref vref 0 0.9
Rvcm vref vcm {rvcm}

* bias current into the pin, with the source's own impedance
Ibias avdd ibias {bias_current}
Rib avdd ibias 1meg
Cib avdd ibias 0.5p

* sampling capacitors of the column ADC, 2 pF each, sized at about 2 fF/um2
XCload1 vop avss sky130_fd_pr__cap_mim_m3_1 w={31.62*sqrt(cload/2p)} l={31.62*sqrt(cload/2p)}
XCload2 von avss sky130_fd_pr__cap_mim_m3_1 w={31.62*sqrt(cload/2p)} l={31.62*sqrt(cload/2p)}
