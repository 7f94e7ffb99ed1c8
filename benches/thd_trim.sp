freshtrim THD at full trim codes
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param vicm=0.9
.include $ROOT/benches/thd_drive.spice

.control
save vop von dvdd
op
let high = v(dvdd)
set high = $&high

* code +63
alter Vt5 dc = $high
alter Vt4 dc = $high
alter Vt3 dc = $high
alter Vt2 dc = $high
alter Vt1 dc = $high
alter Vt0 dc = $high
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_pos.dat vd
let vcmo = (v(vop) + v(von)) / 2
meas tran out_cm_pos63 avg vcmo from=2u to=12u
echo "out_cm_pos63 = $&out_cm_pos63"

* code -63
alter Vt6 dc = $high
tran 2n 12u 0 2n
let vd = v(vop) - v(von)
wrdata thd_neg.dat vd
let vcmo = (v(vop) + v(von)) / 2
meas tran out_cm_neg63 avg vcmo from=2u to=12u
echo "out_cm_neg63 = $&out_cm_neg63"
.endc
.end
