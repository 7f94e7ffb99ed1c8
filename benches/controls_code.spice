* freshtrim calibration controls held for amplify mode

* run high, reset and strobe low, trim code zero, each through 200 Ohm
Vrun runs 0 {dvdd}
Rrun runs run 200
Vorst orsts 0 0
Rorst orsts orst 200
Vlclk lclks 0 0
Rlclk lclks lclk 200
Vhalf halfs 0 0
Rhalf halfs half 200
Vt6 t6s 0 0
Rt6 t6s t6 200
Vt5 t5s 0 0
Rt5 t5s t5 200
Vt4 t4s 0 0
Rt4 t4s t4 200
Vt3 t3s 0 0
Rt3 t3s t3 200
Vt2 t2s 0 0
Rt2 t2s t2 200
Vt1 t1s 0 0
Rt1 t1s t1 200
Vt0 t0s 0 0
Rt0 t0s t0 200
