* freshtrim THD, gain and offset over the input common mode, shared by both gains

.control
save vop von vip vin xdut.gp

* output difference at zero differential input, referred to the input by the post script
op
let vd = v(vop) - v(von)
print vd > offset.txt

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
