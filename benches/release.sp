freshtrim whole circuit: calibration released during or after a slow supply ramp
.include $ROOT/benches/release_body.spice

* reset released at release_at
.param release_at=10u
.csparam stop={release_at + 12u}
Vrst rsts 0 pwl(0 0 {release_at} 0 {release_at + 0.5n} {dvdd})
Rrst rsts rst_n 200

.control
save vop von vcm avdd dvdd rst_n done xchip.t6 xchip.t5 xchip.t4 xchip.t3 xchip.t2 xchip.t1 xchip.t0
tran 1n $&stop 0 2n
wrdata release.dat v(vop) v(von) v(rst_n) v(done) v(avdd) v(vcm) v(dvdd) v(xchip.t6) v(xchip.t5) v(xchip.t4) v(xchip.t3) v(xchip.t2) v(xchip.t1) v(xchip.t0)
echo "release_ran = 1"
.endc
.end
