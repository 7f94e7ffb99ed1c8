* freshtrim THD run, shared by both gains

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
