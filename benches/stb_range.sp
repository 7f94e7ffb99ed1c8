freshtrim loop stability over the load, ibias and the vcm source
.include $ROOT/benches/controls_amplify.spice

* the bench fixture with the load, the bias current and the vcm source as
* parameters; each load is a cap_mim_m3_1 sized from cload at about 2 fF/um2
.param cload=2p ibias_ua=10 rvcm=1k
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vavss avss 0 0
Vdvss dvss 0 0
Vref vref 0 0.9
Rvcm vref vcm {rvcm}
Ibias avdd ibias {ibias_ua*1u}
Rib avdd ibias 1meg
Cib avdd ibias 0.5p
XCload1 vop avss sky130_fd_pr__cap_mim_m3_1 w={31.62*sqrt(cload/2p)} l={31.62*sqrt(cload/2p)}
XCload2 von avss sky130_fd_pr__cap_mim_m3_1 w={31.62*sqrt(cload/2p)} l={31.62*sqrt(cload/2p)}

.include $ROOT/benches/stb_body.spice
.end
