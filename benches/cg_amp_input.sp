cg_amp input resistance at line_s in the 10x mode, balance closed, out_cg held at 2.0 v
vdda vdda 0 {vdd}
vout out_cg 0 2.0
vhi hi 0 {vdd}
vlo lo 0 0
iin 0 line_s dc 0 ac 1

* one tail unit's current, 1.6 ua at tt, mirrored as in the bias block
iunit vdda vbt 1.6u
xmnt vbt vbt 0 0 sg13_hv_nmos w=12.5u l=3.2u ng=2 m=1
iunitp vbp 0 1.6u
xmpt vbp vbp vdda vdda sg13_hv_pmos w=11.5u l=4u ng=1 m=1

* ports: out_cg line_s vbt vbp bal balb gain_hi gain_hib vdda vss
xdut out_cg line_s vbt vbp hi lo hi lo vdda 0 cg_amp

.control
save v(line_s) i(vout)
op
let tail_ua = -i(vout) * 1e6
echo "tail_ua = $&tail_ua"
echo "line_s_v = $&v(line_s)"
ac dec 10 100 1meg
meas ac rin find vm(line_s) at=1k
let rin_kohm = rin / 1000
echo "rin_kohm = $&rin_kohm"
.endc
.end
