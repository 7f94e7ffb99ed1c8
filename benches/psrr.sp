freshtrim supply rejection, 1 V AC on avdd and then on dvdd
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

* inputs at 0.9 V through 100 Ohm, no signal
Vsp sp 0 0.9
Vsn sn 0 0.9
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

.control
save vop von

* ripple on avdd alone, which the ibias source hangs from too
alter @vavdd[acmag] = 1
ac dec 20 1k 100meg
let avdd_dm = db(v(vop) - v(von))
let avdd_cm = db((v(vop) + v(von)) / 2)
wrdata psrr_avdd.dat avdd_dm avdd_cm
meas ac avdd_dm_100k_db find avdd_dm at=100k
meas ac avdd_cm_100k_db find avdd_cm at=100k
meas ac avdd_dm_1m_db find avdd_dm at=1meg
meas ac avdd_cm_1m_db find avdd_cm at=1meg
meas ac avdd_dm_10m_db find avdd_dm at=10meg
meas ac avdd_cm_10m_db find avdd_cm at=10meg

* ripple on dvdd alone
alter @vavdd[acmag] = 0
alter @vdvdd[acmag] = 1
ac dec 20 1k 100meg
let dvdd_dm = db(v(vop) - v(von))
let dvdd_cm = db((v(vop) + v(von)) / 2)
wrdata psrr_dvdd.dat dvdd_dm dvdd_cm
meas ac dvdd_dm_100k_db find dvdd_dm at=100k
meas ac dvdd_cm_100k_db find dvdd_cm at=100k
meas ac dvdd_dm_1m_db find dvdd_dm at=1meg
meas ac dvdd_cm_1m_db find dvdd_cm at=1meg
meas ac dvdd_dm_10m_db find dvdd_dm at=10meg
meas ac dvdd_cm_10m_db find dvdd_cm at=10meg
.endc
.end
