Current mirror primitives at 1:1 and 1:4, output held at the input's voltage
.param vdd=1.2

* CELLS
* About 1.25 uA/um in every unit, near the channel bias's density.
IIN1 0 in1 20u
XDUT1 in1 out1 0 prim_mirror
EHOLD1 hold1 0 in1 0 1
VSENSE1 hold1 out1 0

IIN4 0 in4 10u
XDUT4 in4 out4 0 prim_mirror_1to4
EHOLD4 hold4 0 in4 0 1
VSENSE4 hold4 out4 0

.control
op
let ratio1 = i(vsense1) / 20u
let ratio4 = i(vsense4) / 10u
let error1 = abs(ratio1 - 1) * 100
let error4 = abs(ratio4 / 4 - 1) * 100
let vin1_mv = v(in1) * 1000
let vin4_mv = v(in4) * 1000
echo "ratio_1to1 = $&ratio1"
echo "ratio_1to4 = $&ratio4"
echo "vin_1to1_mv = $&vin1_mv"
echo "vin_1to4_mv = $&vin4_mv"
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error4"
.endc
.end
