* freshtrim closed-loop response, shared by both gains

* differential input at 0.9 V through 100 Ohm each side
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac 0.5 180
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

.control
save vop von
ac dec 40 10k 1g

* gain at 100 kHz and the -3 dB point
let gain = db(v(vop) - v(von))
wrdata ac.dat gain
meas ac gain_db find gain at=100k
let drop = gain - gain_db + 3
meas ac f3 when drop=0 fall=1
let bw_mhz = f3 / 1e6
let gain_lf = 10^(gain_db/20)
echo "bw_mhz = $&bw_mhz"
echo "ac_gain = $&gain_lf"
.endc
