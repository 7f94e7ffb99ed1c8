* freshtrim output noise, shared by both gains

* inputs at 0.9 V through 100 Ohm, Vsp is the noise input reference
Vsp sp 0 dc 0.9 ac 1
Vsn sn 0 dc 0.9
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

* KLU breaks .noise in this ngspice
.options sparse

.control
* low-frequency gain from the source, which refers the output noise to the input
ac lin 1 10k 10k
let gain_lf = mag(v(vop) - v(von))
set gain_lf = "$&gain_lf"
noise v(vop,von) Vsp dec 20 1k 100meg 1

* keep the output density for the datasheet
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2

* full scale is 1.6 Vpp differential, 0.566 Vrms
let vn_uv = onoise_total * 1e6
let dr_db = 20 * log10(0.8 / sqrt(2) / onoise_total)
echo "vn_uv = $&vn_uv"
echo "dr_db = $&dr_db"

* input-referred over the same band, including the source's 100 Ohm
let vn_in_uv = vn_uv / $gain_lf
echo "vn_in_uv = $&vn_in_uv"
print all > noise_shares.txt
.endc
