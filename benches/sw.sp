* sw bench: on-resistance of the signal switches at 0.9 V
.param isw=30u

* supplies
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vdvdd dvdd 0 {dvdd}
Vdvss dvss 0 0

* common mode through its source impedance
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 1k

* amplify mode, reset released; the last op point sets orst
.param orst_on=0
Rrun run dvdd 200
Vorst orst_src 0 {orst_on*dvdd}
Rorst orst_src orst 200

* hold the summing nodes at 0.9 V
Vgp gp 0 0.9
Vgn gn 0 0.9

* force the test current through each switch
Irip 0 rip {isw}
Irin 0 rin {isw}
Irfp 0 rfp {isw}
Irfn 0 rfn {isw}

* reset gates left at mid-rail; in the last op points a current crosses each
* The first stage's outputs sit anywhere from 0.4 to 1.0 V, so their holders
* have a level of their own.
.param irst=0
.param vs1=0.9
Vs1 s1_src 0 {vs1}
Rs1p s1p s1_src 10k
Rs1n s1n s1_src 10k
Rvop vop vcm_src 10k
Rvon von vcm_src 10k
Irs1 s1n s1p {irst}
Irvo von vop {irst}

Xdut rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von vcm run orst g4 gsel gsel_b avdd avss dvdd dvss
+ dvss cmx ftr_sw

* power-down off, the integrator node held at 0.9 V
Rcmx cmx vcm_src 10k

* gain 2, Sg open with its far end at 0.9 V
Rg4 g4 dvss 200
Rrip2 rip2 vcm_src 10k
Rrin2 rin2 vcm_src 10k

.control
op
let a = (v(rip) - v(gp)) / 30u
let b = (v(rfp) - v(gp)) / 30u
let c = (v(rin) - v(gn)) / 30u
let d = (v(rfn) - v(gn)) / 30u
set ri_pos = "$&a"
set rf_pos = "$&b"
set ri_pos_n = "$&c"
set rf_pos_n = "$&d"

* reverse the current
alterparam isw=-30u
reset
op
let ri_neg = (v(gp) - v(rip)) / 30u
let rf_neg = (v(gp) - v(rfp)) / 30u
let ri_neg_n = (v(gn) - v(rin)) / 30u
let rf_neg_n = (v(gn) - v(rfn)) / 30u
let ron_i = ($ri_pos + ri_neg) / 2
let ron_f = ($rf_pos + rf_neg) / 2
let ron_i_n = ($ri_pos_n + ri_neg_n) / 2
let ron_f_n = ($rf_pos_n + rf_neg_n) / 2
let ratio = ron_f / ron_i
let ratio_n = ron_f_n / ron_i_n
echo "ron_i_pos = $ri_pos"
echo "ron_i_neg = $&ri_neg"
echo "ron_i_ohm = $&ron_i"
echo "ron_f_ohm = $&ron_f"
echo "ron_ratio = $&ratio"
echo "ron_i_n_ohm = $&ron_i_n"
echo "ron_ratio_n = $&ratio_n"

* reset gates on, each seen beside the 20 kOhm of its two holders: the
* output gate at 0.9 V, the first-stage gate over its range, worst printed
alterparam isw=0
alterparam orst_on=1
alterparam irst=30u
set rs1_worst = 0
foreach level 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alterparam vs1 = $level
  reset
  op
  let rs1 = 1 / (30u / (v(s1p) - v(s1n)) - 1 / 20k)
  echo "ron_reset_s1 at $level V: $&rs1"
  if rs1 gt $rs1_worst
    set rs1_worst = $&rs1
  end
  if $level eq 0.9
    let rvo = 1 / (30u / (v(vop) - v(von)) - 1 / 20k)
    set rvo = $&rvo
  end
end
echo "ron_reset_s1_ohm = $rs1_worst"
echo "ron_reset_out_ohm = $rvo"
.endc
.end
