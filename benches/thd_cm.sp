freshtrim THD and gain over the input common mode
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param vicm=0.9
.include $ROOT/benches/thd_drive.spice

.control
save vop von vip vin xdut.gp
tran 2n 12u 0 2n

* write the output and the input at the pins
let vd = v(vop) - v(von)
let vi = v(vip) - v(vin)
wrdata thd.dat vd
wrdata pins.dat vi
let vcmo = (v(vop) + v(von)) / 2
let vcmi = (v(vip) + v(vin)) / 2
meas tran out_cm avg vcmo from=2u to=12u
meas tran in_cm avg vcmi from=2u to=12u
meas tran sum_cm avg v(xdut.gp) from=2u to=12u
echo "out_cm = $&out_cm"
echo "in_cm = $&in_cm"
echo "sum_cm = $&sum_cm"
.endc
.end
