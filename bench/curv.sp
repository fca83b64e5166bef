* Curvature corrector comparator bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cir/tm_bias.sp
.include ../cir/tm_curv.sp
.param vdd=1.2
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* Pins through a source impedance
vpd pd_src 0 0
rpd pd_src pd 10k
ven en_src 0 {vdd}
ren en_src corr_en 10k

* Reference and corrector
xbias vdd 0 pd ib_fvs ib_curv ib_mir tm_bias
xcurv vdd 0 pd corr_en ib_curv icorr tm_curv

* Loads of the other two reference outputs, as in tm_fvs and tm_mirror
xload_fvs ib_fvs ib_fvs vdd vdd sg13_lv_pmos w=1u l=4u
xload_mir ib_mir ib_mir vdd vdd sg13_lv_pmos w=1u l=4u

* MD2 of tm_fvs: an nMOS diode fed 200 nA by a 2:1 copy of ib_fvs
xmd2_feed icorr ib_fvs vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xmd2 icorr icorr 0 0 sg13_lv_nmos w=10u l=5u

.control
set noaskquit
set width=200
echo "curv: temperature sweeps 0 to 70 C"

* IPTAT as compared in the low comparator is the loop diode current times 7/4
* (xsrc_low has seven units, xptat_diode four). IREF1 is the current of xref_low.
* A comparator crossover is where its diode current passes 50 pA.
save @n.xcurv.xptat_diode.nsg13_lv_pmos[ids] @n.xcurv.xref_low.nsg13_lv_pmos[ids]
+ @n.xcurv.xdiode_low.nsg13_lv_pmos[ids] @n.xcurv.xdiode_high.nsg13_lv_pmos[ids]
+ @n.xcurv.xout_sw.nsg13_lv_pmos[ids]

* Sweep up, then down as a check of the first operating point
dc temp 0 70 2.5
let up_iptat = @n.xcurv.xptat_diode.nsg13_lv_pmos[ids]*7/4
let up_iref1 = @n.xcurv.xref_low.nsg13_lv_pmos[ids]
let up_low = @n.xcurv.xdiode_low.nsg13_lv_pmos[ids]
let up_high = @n.xcurv.xdiode_high.nsg13_lv_pmos[ids]
let up_icorr = @n.xcurv.xout_sw.nsg13_lv_pmos[ids]
let n = length(up_iptat)
dc temp 70 0 -2.5
let down_iptat = @n.xcurv.xptat_diode.nsg13_lv_pmos[ids]*7/4
let down_iref1 = @n.xcurv.xref_low.nsg13_lv_pmos[ids]
let down_low = @n.xcurv.xdiode_low.nsg13_lv_pmos[ids]
let down_high = @n.xcurv.xdiode_high.nsg13_lv_pmos[ids]
let down_icorr = @n.xcurv.xout_sw.nsg13_lv_pmos[ids]

* Use the upward sweep unless its first point disagrees with the downward one.
* At some corners the operating point at 0 C fails and ngspice falls back on a
* transient operating point, which leaves the IPTAT loop off its DC solution.
let n = dc1.n
let mismatch = abs(dc1.up_iptat[0]/down_iptat[n-1] - 1)
let use_down = 0
if mismatch gt 0.005
  let use_down = 1
  echo "curv: first point of the upward sweep is off by $&mismatch, figures from the downward sweep"
end

* Collect the figures in upward temperature order
let temps = vector(n)*2.5
let iptat = vector(n)
let iref1 = vector(n)
let ilow = vector(n)
let ihigh = vector(n)
let icor = vector(n)
let i = 0
while i lt n
  if use_down eq 1
    let j = n - 1 - i
    let iptat[i] = down_iptat[j]
    let iref1[i] = down_iref1[j]
    let ilow[i] = down_low[j]
    let ihigh[i] = down_high[j]
    let icor[i] = down_icorr[j]
  else
    let iptat[i] = dc1.up_iptat[i]
    let iref1[i] = dc1.up_iref1[i]
    let ilow[i] = dc1.up_low[i]
    let ihigh[i] = dc1.up_high[i]
    let icor[i] = dc1.up_icorr[i]
  end
  let i = i + 1
end

* Check that the loops run at both ends
let failures = 0
if iref1[0] lt 10e-9 or iptat[0] lt 10e-9 or iref1[n-1] lt 10e-9 or iptat[n-1] lt 10e-9
  echo "error: tm_bias or the IPTAT loop is not running"
  let failures = failures + 1
end

* Find the crossovers; -100 stands for no crossing in 0 to 70 C
let level = 50e-12
let t_cross_low_c = -100
let t_cross_high_c = -100
let i = 0
while i lt n - 1
  let a = ilow[i] - level
  let b = ilow[i+1] - level
  if a ge 0 and b lt 0 and t_cross_low_c eq -100
    let t_cross_low_c = temps[i] + 2.5*a/(a - b)
  end
  let a = ihigh[i] - level
  let b = ihigh[i+1] - level
  if a lt 0 and b ge 0 and t_cross_high_c eq -100
    let t_cross_high_c = temps[i] + 2.5*a/(a - b)
  end
  let i = i + 1
end
if t_cross_low_c eq -100
  echo "curv: the low comparator does not switch between 0 and 70 C"
end
if t_cross_high_c eq -100
  echo "curv: the high comparator does not switch between 0 and 70 C"
end

* Report
let iptat_ratio_0c = iptat[0]/iref1[0]
let iptat_ratio_70c = iptat[n-1]/iref1[n-1]
let icorr_0c_na = icor[0]*1e9
let icorr_70c_na = icor[n-1]*1e9
echo "iptat_ratio_0c = $&iptat_ratio_0c"
echo "iptat_ratio_70c = $&iptat_ratio_70c"
echo "t_cross_low_c = $&t_cross_low_c"
echo "t_cross_high_c = $&t_cross_high_c"
echo "icorr_0c_na = $&icorr_0c_na"
echo "icorr_70c_na = $&icorr_70c_na"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
