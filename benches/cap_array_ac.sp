* cap_array one side, node capacitance and phase lead

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6

* DRIVE ON P, N HELD AT VCM
Vsrc src 0 dc 0.6 ac 1
Rsrc src p 50
Rn vcm n 50

* CODE LEVELS
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

.csparam vhigh = {vdd}

Xdut vdd 0 p n vcm c4 c3 c2 c1 c0 cap_array

.control
set num_threads=1

set capacitances = ( )
foreach code 0 1 2 4 8 16 31
  let code_value = $code
  let bit4 = floor(code_value / 16)
  let bit3 = floor(code_value / 8) - 2 * floor(code_value / 16)
  let bit2 = floor(code_value / 4) - 2 * floor(code_value / 8)
  let bit1 = floor(code_value / 2) - 2 * floor(code_value / 4)
  let bit0 = code_value - 2 * floor(code_value / 2)
  let level4 = bit4 * vhigh
  let level3 = bit3 * vhigh
  let level2 = bit2 * vhigh
  let level1 = bit1 * vhigh
  let level0 = bit0 * vhigh
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  ac lin 25 1meg 25meg
  let y = (v(src) - v(p)) / 50 / v(p)
  let c_ff = imag(y[0]) / (2 * pi * 1e6) * 1e15
  let lead = 90 - ph(y[24]) * 180 / pi
  echo "c_code{$code}_ff = $&c_ff"
  echo "lead_code{$code}_deg = $&lead"
  set capacitances = ( $capacitances $&c_ff )
  if code_value = 31
    echo "lead_deg = $&lead"
  end
  destroy all
end

* BIT WEIGHTS
* each bit against its share of the whole span, so a swapped or dead bit
* reads far from 1
let c_first = $capacitances[1]
let cu = ($capacitances[7] - c_first) / 31
echo "cu_ff = $&cu"
let index = 2
foreach code 1 2 4 8 16
  let weight = ($capacitances[$&index] - c_first) / ($code * cu)
  echo "bit_weight = $&weight"
  echo "bit_weight_code{$code} = $&weight"
  let index = index + 1
end
.endc
.end
