* freshtrim loop stability probes and measurement

* inputs held at 0.9 V through 100 Ohm
Vsp sp 0 0.9
Vsn sn 0 0.9
Rsp sp vip 100
Rsn sn vin 100

* the core wired as in ftr_analog, with the loops opened at the probes
Xbias ibias vbn vbnc vbpc vbp2 vbcm vbdac avdd avss ftr_bias
Xamp vip vin rip rin rip2 rin2 rfp rfn gpa gna s1p s1n vop von cms cmi vcm fp fn vbn vbnc vbpc vbp2
+ vbcm gsel gsel_b avdd avss cmx ftr_amp
Xsw rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von vcm run orst g4 gsel gsel_b avdd avss dvdd dvss
+ dvss cmx ftr_sw
Xdac fp fn t6 t5 t4 t3 t2 t1 t0 half vbdac avdd avss dvdd dvss ftr_dac
Xlatch vop von lclk cmp dvdd dvss ftr_latch

* differential probes in antiphase at the OTA inputs
Vpp gpa gp dc 0 ac 0
Ipp 0 gpa dc 0 ac 0
Vpn gna gn dc 0 ac 0
Ipn 0 gna dc 0 ac 0

* common-mode probe between the sense and the error amplifier
Vpc cmi cms dc 0 ac 0
Ipc 0 cmi dc 0 ac 0

.control
save gpa gna cmi vpp#branch vpn#branch vpc#branch

* The margin is 180 degrees plus the loop's phase at crossover, taken in
* (-360, 0]. Broken at cmi, the common-mode loop starts at 180 degrees,
* because the path through Rf and the input pair's tail is a positive loop
* of gain above one on its own, so the phase is wrapped before it is read.

* differential loop: voltage then current injection, from 10 Hz so that the
* model bench reads the DC loop gain below the dominant pole
alter Vpp acmag=1
alter Vpn acmag=1
alter Vpn acphase=180
ac dec 40 10 1g
let vd1 = (v(gpa) - v(gna)) / 2
let id1 = (i(Vpp) - i(Vpn)) / 2
alter Vpp acmag=0
alter Vpn acmag=0
alter Ipp acmag=1
alter Ipn acmag=1
alter Ipn acphase=180
ac dec 40 10 1g
let vd2 = (v(gpa) - v(gna)) / 2
let id2 = (i(Vpp) - i(Vpn)) / 2
let tdm = -1 / (1 - 1 / (2 * (ac1.id1 * vd2 - ac1.vd1 * id2) + ac1.vd1 + id2))
wrdata loop_dm.dat tdm
let magdm = db(tdm)
let phdm = cph(tdm) * 180 / pi
meas ac fc_dm when magdm=0 fall=1
meas ac phase_dm find phdm at=fc_dm
let pm_dm = 180 + phase_dm + 360 * floor(-phase_dm / 360)
let fcdm = fc_dm / 1e6
echo "pm_dm_deg = $&pm_dm"
echo "fc_dm_mhz = $&fcdm"

* common-mode loop
alter Ipp acmag=0
alter Ipn acmag=0
alter Vpc acmag=1
ac dec 40 10k 1g
let vc1 = v(cmi)
let ic1 = i(Vpc)
alter Vpc acmag=0
alter Ipc acmag=1
ac dec 40 10k 1g
let vc2 = v(cmi)
let ic2 = i(Vpc)
let tcm = -1 / (1 - 1 / (2 * (ac3.ic1 * vc2 - ac3.vc1 * ic2) + ac3.vc1 + ic2))
let magcm = db(tcm)
let phcm = cph(tcm) * 180 / pi
meas ac fc_cm when magcm=0 fall=1
meas ac phase_cm find phcm at=fc_cm
let pm_cm = 180 + phase_cm + 360 * floor(-phase_cm / 360)
let fccm = fc_cm / 1e6
echo "pm_cm_deg = $&pm_cm"
echo "fc_cm_mhz = $&fccm"
.endc
