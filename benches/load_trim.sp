load resistance at trim codes 0, 32 and 63, current source and bypass off, 100 mv across the ladder
vdda vdda 0 {vdd}
vlr vlr 0 1.5
vhi hi 0 {vdd}
vlo lo 0 0
vout0 out0 0 1.6
vout32 out32 0 1.6
vout63 out63 0 1.6

* ports: out vlr vcmfb vbpc en enb byp, then trim0 trim0b to trim5 trim5b, half halfb, vdda vss
xcode0 out0 vlr hi hi hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdda 0 load
xcode32 out32 vlr hi hi hi lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo lo hi vdda 0 load
xcode63 out63 vlr hi hi hi lo hi
+ hi lo hi lo hi lo hi lo hi lo hi lo lo hi vdda 0 load

.control
op
let r0 = 0.1 / -i(vout0) / 1000
let r32 = 0.1 / -i(vout32) / 1000
let r63 = 0.1 / -i(vout63) / 1000
let span = (r63 - r0) / r32 * 100
echo "r0_kohm = $&r0"
echo "r32_kohm = $&r32"
echo "r63_kohm = $&r63"
echo "span_pct = $&span"
.endc
.end
