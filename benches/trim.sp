islet_trim carry steps
.option method=gear reltol=1e-4

* Supply, unit current mirrored onto vbn, cascode gate at 0.6 of vdd
Vdd vdd 0 {vdd}
Iref vdd vbn 430n
XMR vbn vbn 0 0 sg13_hv_nmos w=2u l=36u ng=1 m=1
Vcasn vcasn 0 {0.6*vdd}

* Outputs held at the levels of the pair's loads, 10 uA through 54 kohm and its sixteenth
Vtapl tapl 0 {vdd-0.034}
Vtapr tapr 0 {vdd-0.034}
Vdl dl 0 {vdd-0.54}
Vdr dr 0 {vdd-0.54}

* Sign high steers to the right side, the half sink stays on the supply
Vsign sign 0 {vdd}
Vsign_n sign_n 0 0
Vhalf half 0 0
Vhalf_n half_n 0 {vdd}

* Bits, set from .control
Vb0 b0 0 0
Vb0_n b0_n 0 {vdd}
Vb1 b1 0 0
Vb1_n b1_n 0 {vdd}
Vb2 b2 0 0
Vb2_n b2_n 0 {vdd}
Vb3 b3 0 0
Vb3_n b3_n 0 {vdd}
Vb4 b4 0 0
Vb4_n b4_n 0 {vdd}
Vb5 b5 0 0
Vb5_n b5_n 0 {vdd}
Vb6 b6 0 0
Vb6_n b6_n 0 {vdd}

Xdut sign sign_n b0 b0_n b1 b1_n b2 b2_n b3 b3_n b4 b4_n b5 b5_n b6 b6_n half half_n
+ vbn vcasn tapl tapr dl dr vdd 0 islet_trim

.control
* Keep figures in variables, because every op starts a plot of its own
* A failed op opens none, or an empty one, which the checks after each op find.
set before = "$curplot"
op
strcmp same_plot "$curplot" "$before"
set points = ""
let found = length(v(vdd))
set points = "$&found"
strcmp no_points "$points" ""
if $same_plot = 0 or $no_points = 0
  echo "trim: no operating point with every bit clear"
  quit 1
end
let supply = v(vdd)
set supply = "$&supply"

* Output current of each code, a tap unit weighs a sixteenth of a drain unit
foreach code 0 15 16 31 32 127
  foreach bit 0 1 2 3 4 5 6
    let level = $supply * (floor($code / 2^$bit) % 2)
    let inverse = $supply - level
    alter vb$bit dc = level
    alter vb{$bit}_n dc = inverse
  end
  set before = "$curplot"
  op
  strcmp same_plot "$curplot" "$before"
  set points = ""
  let found = length(v(vdd))
  set points = "$&found"
  strcmp no_points "$points" ""
  if $same_plot = 0 or $no_points = 0
    echo "trim: no operating point at code $code"
    quit 1
  end
  let weight = -i(vdr) - i(vtapr) / 16
  set weight$code = "$&weight"
end

* Steps across the two carries, in LSB of the whole range
let lsb = ($weight127 - $weight0) / 127
let dnl16 = ($weight16 - $weight15) / lsb - 1
let dnl32 = ($weight32 - $weight31) / lsb - 1
let carry_dnl_lsb = abs(dnl16)
if abs(dnl32) gt carry_dnl_lsb
  let carry_dnl_lsb = abs(dnl32)
end
let lsb_na = lsb * 1e9
echo "lsb_na = $&lsb_na"
echo "dnl16_lsb = $&dnl16"
echo "dnl32_lsb = $&dnl32"
echo "carry_dnl_lsb = $&carry_dnl_lsb"
.endc
.end
