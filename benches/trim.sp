freshtrim trim range and step, closed loop
.include $ROOT/spice/ftr_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/controls_amplify.spice

* inputs at 0.9 V through 100 Ohm
Vsp sp 0 0.9
Vsn sn 0 0.9
Rsp sp vip 100
Rsn sn vin 100

Xdut vip vin vop von vcm ibias run orst lclk half t6 t5 t4 t3 t2 t1 t0 cmp avdd avss dvdd dvss
+ ftr_analog

.control
op
let high = v(dvdd)
set high = $&high

* sweep the signed code from -63 to +63, one operating point each
set code = -63
set largest = 0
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
  let shift = (v(vop) - v(von)) / 3
  set shift = $&shift
  if $code gt -63
    let step = abs($shift - $previous)
    if step gt $largest
      set largest = $&step
    end
  end
  if $code eq -63
    set negative = $shift
  end
  if $code eq 0
    set zero = $shift
  end
  if $code eq 63
    set positive = $shift
  end
  set previous = $shift
  let next = $code + 1
  set code = $&next
end

* input-referred at the OTA input, the output over the noise gain of 3
let up = abs($positive - $zero) * 1000
let down = abs($negative - $zero) * 1000
let range_mv = up
if down lt up
  let range_mv = down
end
let step_mv = $largest * 1000
echo "range_mv = $&range_mv"
echo "range_pos_mv = $&up"
echo "range_neg_mv = $&down"
echo "step_mv = $&step_mv"
.endc
.end
