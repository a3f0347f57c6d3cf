* bias debug
.include ../circuit/core/bias.sp
Vdd vdd 0 {vdd}
Xb vbias vdd 0 bias
.control
op
let gmp1 = @n.xb.xmp1.nsg13_lv_pmos[gm]
let idp1 = @n.xb.xmp1.nsg13_lv_pmos[ids]
let idp2 = @n.xb.xmp2.nsg13_lv_pmos[ids]
let gmr = @n.xb.xmr.nsg13_lv_nmos[gm]
let idr = @n.xb.xmr.nsg13_lv_nmos[ids]
let ids1 = @n.xb.xms1.nsg13_lv_nmos[ids]
let vr = v(vdd)-v(xb.ps)
let vbias = v(vbias)
echo "gmp1 = $&gmp1"
echo "idp1 = $&idp1"
echo "idp2 = $&idp2"
echo "gmr = $&gmr"
echo "idr = $&idr"
echo "istart = $&ids1"
echo "vr = $&vr"
echo "vb = $&vbias"
let vpa=v(xb.pa)
let vnb=v(xb.nb)
let vps=v(xb.ps)
echo "vpa = $&vpa"
echo "vnb = $&vnb"
echo "vps = $&vps"
.endc
.end
