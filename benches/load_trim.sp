load resistance over the 64 trim codes, current source and bypass off, 100 mv across the ladder
vdda vdda 0 {vdd}
vlr vlr 0 1.5
vhi hi 0 {vdd}
vlo lo 0 0
vout out 0 1.6

* the code as a swept voltage, its bits and their complements from it
vcode code 0 0
.func bit(k) {floor((v(code) + 0.5) / 2**k) - 2 * floor((v(code) + 0.5) / 2**(k + 1))}
bt0 trim0 0 v = {vdd} * bit(0)
bt0b trim0b 0 v = {vdd} * (1 - bit(0))
bt1 trim1 0 v = {vdd} * bit(1)
bt1b trim1b 0 v = {vdd} * (1 - bit(1))
bt2 trim2 0 v = {vdd} * bit(2)
bt2b trim2b 0 v = {vdd} * (1 - bit(2))
bt3 trim3 0 v = {vdd} * bit(3)
bt3b trim3b 0 v = {vdd} * (1 - bit(3))
bt4 trim4 0 v = {vdd} * bit(4)
bt4b trim4b 0 v = {vdd} * (1 - bit(4))
bt5 trim5 0 v = {vdd} * bit(5)
bt5b trim5b 0 v = {vdd} * (1 - bit(5))
vhalfsel halfsel 0 0
bhalf half 0 v = {vdd} * v(halfsel)
bhalfb halfb 0 v = {vdd} * (1 - v(halfsel))

* ports: out vlr vcmfb vbpc en enb byp, then trim0 trim0b to trim5 trim5b, half halfb, vdda vss
xdut out vlr hi hi hi lo hi
+ trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b half halfb vdda 0 load

.control
save i(vout) v(xdut.t5a) v(xdut.t4a) v(xdut.t3a) v(xdut.t2a) v(xdut.t1a)
dc vcode 0 63 1
let r = 0.1 / -i(vout)
let r0_kohm = r[0] / 1000
let r32_kohm = r[32] / 1000
let r63_kohm = r[63] / 1000
let span_pct = (r[63] - r[0]) / r[32] * 100

* steps between neighbouring codes, against the mean step and against code 32
let lsb = (r[63] - r[0]) / 63
let steps = r[1,63] - r[0,62]
let step_min_lsb = vecmin(steps) / lsb
let step_max_lsb = vecmax(steps) / lsb
let step_max_pct = vecmax(steps) / r[32] * 100

* each shorting switch at code 0 against the segment it shorts, open at code 63
let cur = 0.1 / r
let across5 = (v(xdut.t5a) - v(xdut.t4a)) / cur
let across4 = (v(xdut.t4a) - v(xdut.t3a)) / cur
let across3 = (v(xdut.t3a) - v(xdut.t2a)) / cur
let across2 = (v(xdut.t2a) - v(xdut.t1a)) / cur
let switch5 = across5[0] / across5[63]
let switch4 = across4[0] / across4[63]
let switch3 = across3[0] / across3[63]
let switch2 = across2[0] / across2[63]
let upper = (switch5 + switch4 + abs(switch5 - switch4)) / 2
let lower = (switch3 + switch2 + abs(switch3 - switch2)) / 2
let switch_ratio = (upper + lower + abs(upper - lower)) / 2
print r0_kohm r32_kohm r63_kohm span_pct step_min_lsb step_max_lsb step_max_pct switch_ratio
let r32 = r[32]
set r32 = "$&r32"
set lsb = "$&lsb"

* the half step at code 32, from the shunt's switch opened
alter vcode dc = 32
alter vhalfsel dc = 1
op
let half_step_lsb = (0.1 / -i(vout) - $r32) / $lsb
print half_step_lsb
.endc
.end
