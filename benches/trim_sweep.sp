freshtrim trim range and step over all 127 codes, closed loop
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

* inputs at 0.9 V through 100 Ohm
Vsp sp 0 0.9
Vsn sn 0 0.9
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp g4 avdd avss dvdd dvss
+ ftr_analog

* Newton from the initial guess never converges on this circuit, and every
* operating point ends in gmin stepping; noopiter starts there at once
.options noopiter

.control
op
let high = v(dvdd)
set high = $&high

* every signed code from -63 to +63
echo "code shift_v cm_err_v" > trim_codes.txt
set code = -63
repeat 127
  let magnitude = abs($code)
  let level = ($code lt 0) * $high
  alter Vt6 dc = $&level
  let weight = 32
  foreach bit 5 4 3 2 1 0
    let level = (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))) * $high
    alter Vt$bit dc = $&level
    let weight = weight / 2
  end
  op

  * input-referred at the OTA input, the output over the noise gain of 3
  let shift = (v(vop) - v(von)) / 3
  let cm_err = (v(vop) + v(von)) / 2 - v(vcm)
  echo "$code $&shift $&cm_err" >> trim_codes.txt
  let next = $code + 1
  set code = $&next
end
.endc
.end
