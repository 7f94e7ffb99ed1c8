* column bank supplies, references, ibias mirror and output loads

* supplies ramp from 0 to ramp
* A deck that starts from settled supplies sets ramp_from=1, so that every
* source below holds its final level from the operating point on.
.param ramp=1u ramp_from=0
Vavdd avdd 0 pwl(0 {ramp_from*vdd} {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 {ramp_from*dvdd} {ramp} {dvdd})
Vavss avss 0 0
Vdvss dvss 0 0

* vcm follows the supply up through its 1 kOhm source
Vref vref 0 pwl(0 {ramp_from*0.9} {ramp} 0.9)
Rvcm vref vcm 1k

* ibias from a PMOS mirror with its own supply
* An ideal current source into a lifted pin would drive it far above avdd,
* so the pin is fed from a kit PMOS whose current stops when the pin reaches
* its supply. The reference branch has its own source, Vmirror, so that the
* tile's supply currents leave it out; Vibias meters what enters the pin.
.param bias_current=10u
Vmirror msup 0 pwl(0 {ramp_from*vdd} {ramp} {vdd})
Iref mref 0 pwl(0 {ramp_from*bias_current} {ramp} {bias_current})
XMref mref mref msup msup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout mout mref msup msup sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias mout ibias 0
Cib ibias avss 0.5p

* sampling capacitors
XCl0p vop0 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCl0n von0 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCl1p vop1 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCl1n von1 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCl2p vop2 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCl2n von2 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCl3p vop3 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCl3n von3 avss sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
