freshtrim whole circuit: release at the end of a slow supply ramp, then again
.include $ROOT/benches/release_body.spice

* released at the end of the ramp, asserted again after done, released again
Vrst rsts 0 pwl(0 0 10u 0 10.0005u {dvdd} 17.5u {dvdd} 17.5005u 0 18.5u 0 18.5005u {dvdd})
Rrst rsts rst_n 200

* about 3.6 mV of input offset, from the end of the ramp on
* A current into fp acts as an input offset of I/gm1 only once the OTA is
* biased. Injected during the ramp, it would hold fp near avdd while gm1 rises.
Ioffset avss xchip.xanalog.fp pwl(0 0 {ramp} 0 {ramp + 0.5u} 4u)

* KLU solves the transient faster than Sparse 1.3 (doc/failures.md, "Run
* time of the sign-off")
.options klu

.control
save vop von vcm avdd dvdd rst_n done xchip.t6 xchip.t5 xchip.t4 xchip.t3 xchip.t2 xchip.t1 xchip.t0
tran 1n 25.5u 0 2n
wrdata release_end.dat v(vop) v(von) v(rst_n) v(done) v(avdd) v(vcm) v(dvdd) v(xchip.t6) v(xchip.t5) v(xchip.t4) v(xchip.t3) v(xchip.t2) v(xchip.t1) v(xchip.t0)
echo "release_end_ran = 1"
.endc
.end
