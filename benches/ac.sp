* ac scratch bench
.include ../circuit/duet_lna.sp
.include fixture.sp
.param band=1 sec=8 gs=8
Vin src 0 dc 0 ac 1
Rin src rf_in 50 noisy=0
.control
op
let idd = -i(vsup)
echo "idd = $&idd"
let gm1 = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[gm]
let id1 = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[ids]
let vds1 = v(xdut.xcore.xamp.mid)-v(xdut.src)
echo "gm1 = $&gm1"
echo "id1 = $&id1"
echo "vds1 = $&vds1"
ac lin 351 1e9 7e9
let s11 = 2*v(rf_in)-1
let g = db(v(rf_out)/v(rf_in))
wrdata /tmp/ac_low.txt s11 g
noise v(rf_out) vin lin 351 1e9 7e9
setplot noise1
let nf = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata /tmp/nf_low.txt nf
setplot ac1
alter vband dc=0
ac lin 351 1e9 7e9
let s11 = 2*v(rf_in)-1
let g = db(v(rf_out)/v(rf_in))
wrdata /tmp/ac_high.txt s11 g
noise v(rf_out) vin lin 351 1e9 7e9
setplot noise3
let nf = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata /tmp/nf_high.txt nf
.endc
.end
