* freshtrim THD drive, 1.6 Vpp differential at the output

* 0.412 V peak differential input through 100 Ohm each side
* The source and Rin lose 1.3% of the gain, so 0.2 V a side gave 0.790 V peak
* at the output. 0.206 V a side gives about 0.81 V peak at every corner, and
* half of it does in gain 4.
.param drive_peak=0.206
Vsp sp 0 sin({vicm} {drive_peak} 200k 0 0 0)
Vsn sn 0 sin({vicm} {-drive_peak} 200k 0 0 0)
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

* tight tolerances hold the numerical floor near -180 dBc on a resistor divider
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
* KLU solves the transient faster than Sparse 1.3: thd at tt took 53 s
* against 70 s with the same printed figures
.options klu
