resistance difference of the two interleaved loads at trim code 32, 100 mv across each ladder
vdda vdda 0 {vdd}
vlr vlr 0 1.5
vhi hi 0 {vdd}
vlo lo 0 0
vcs out_cs 0 1.6
vcg out_cg 0 1.6

* ports: out_cs out_cg vlr vcmfb vbpc en_cs enb_cs en_cg enb_cg byp, then trim0 trim0b to
* trim5 trim5b, half halfb, vdda vss
xdut out_cs out_cg vlr hi hi hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo lo hi vdda 0 load_pair

.control
op
let rcs = 0.1 / -i(vcs)
let rcg = 0.1 / -i(vcg)
let diff = (rcs - rcg) / (rcs + rcg) * 200
echo "r_kohm = $&rcs"
echo "difference_pct = $&diff"
.endc
.end
