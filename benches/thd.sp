freshtrim THD at 1.6 Vpp differential, 200 kHz
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice
.param vicm=0.9
.include $ROOT/benches/thd_drive.spice

.control
save vop von
tran 2n 12u 0 2n

* the FFT script keeps the last two periods
let vd = v(vop) - v(von)
wrdata thd.dat vd
let vcmo = (v(vop) + v(von)) / 2
meas tran out_cm avg vcmo from=2u to=12u
echo "out_cm = $&out_cm"
.endc
.end
