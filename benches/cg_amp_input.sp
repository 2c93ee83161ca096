cg_amp input resistance at line_s in the 10x mode, balance closed, out_cg held at 2.0 v
vdda vdda 0 {vdd}
vout out_cg 0 2.0
vlr vlr 0 1.5
vlr_ref vlr_ref 0 1.5
vhi hi 0 {vdd}
vlo lo 0 0
iin 0 line_s dc 0 ac 1

* tail bias from a 2.5 ua reference, as the bias block's nmos mirror
ibias vdda vbn 2.5u
xmref vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* ports: out_cg line_s vlr vlr_ref vcmfb vbn bal balb gain_hi gain_hib vdda vss
xdut out_cg line_s vlr vlr_ref vcmfb vbn hi lo hi lo vdda 0 cg_amp

.control
save v(line_s) i(vout)
op
let tail_ua = -i(vout) * 1e6
echo "tail_ua = $&tail_ua"
ac dec 10 100 1meg
meas ac rin find vm(line_s) at=1k
let rin_kohm = rin / 1000
echo "rin_kohm = $&rin_kohm"
.endc
.end
