* noise: integrated VP-VN noise of abotemp_analog in one static sub-state (stretch row)
* sparse, since KLU breaks a noise analysis
.option sparse
.include $ROOT/spice/abotemp_analog.spice
VVDD vdd 0 {vdd} ac 1
VVDDD vddd 0 {vddd}
VEN en 0 {vddd}
* unit 0 low, SWAP = 0: VP on EB, VN on EA, filters in
VLO0 lo0 0 {vddd}
VLO1 lo1 0 0
VLO2 lo2 0 0
VLO3 lo3 0 0
VLO4 lo4 0 0
VLO5 lo5 0 0
VLO6 lo6 0 0
VLO7 lo7 0 0
VLO8 lo8 0 0
VLO9 lo9 0 0
VLO10 lo10 0 0
VLO11 lo11 0 0
VLO12 lo12 0 0
VLO13 lo13 0 0
VLO14 lo14 0 0
VLO15 lo15 0 0
VSWAP swap 0 0
VSEL3 sel3 0 0
VSEL2 sel2 0 {vddd}
VSEL1 sel1 0 {vddd}
VSEL0 sel0 0 0
VBYP byp 0 0
VPDS pds 0 0
XANA vdd vddd 0 en lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 swap sel3 sel2 sel1 sel0 byp pds vp vn ens abotemp_analog
XCVP vp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XCVN vn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.nodeset v(xana.vbp)={vdd-1.3} v(xana.vbc)={vdd-1.75}
.control
optran 1 1 1 0 0 0
* small-signal only: the switches' sampled kT/C noise of the running macro is not in it
noise v(vp,vn) vvdd dec 20 0.1 100meg 1
setplot noise2
let noise_uv = onoise_total*1e6
let noise_c = onoise_total/0.00023335
echo "noise_uv = $&noise_uv"
echo "noise_c = $&noise_c"
setplot noise1
* the filters' poly resistors: body and head of each res_high_po segment, in quadrature
* rnoise_uv shows that the kit's res_high_po makes noise in ngspice
let rsq = 0*frequency
foreach f xfp xfn
  foreach r xr1a xr1b xr1c xr1d xr2a xr2b xr2c xr2d xr2e xr2f xr2g xr2h xr2i xr2j xr2k
    let rsq = rsq + onoise_r.xana.{$f}.{$r}.x0.rbody^2 + onoise_r.xana.{$f}.{$r}.x0.rhead^2
  end
end
let rint = integ(rsq)
let rnoise_uv = sqrt(rint[length(rint)-1])*1e6
echo "rnoise_uv = $&rnoise_uv"
.endc
.end
