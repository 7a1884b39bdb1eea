first integrator tracking budget on one mismatch sample

* track_budget_pct is the worst of -1/2, 0 and +1/2 of full scale, |output - input| in percent of
* full scale, from the loop's averaged DC balance at each summing node (measure/track_budget.py).
* The deck measures this sample's parts: ota1's input offset at the loop's levels, and each side's
* RF, cancel pair, VSS pair and CS1 halves at code 64, at the trim conditions and at the corner.
* Switching charge, finite gain and the bridge's levels are left to loop_dc.

.param trim=0
.param vsup={trim*trim_vdd + (1 - trim)*vdd}
.param vsum={(vsup/2 + vref/2)/3}

* supplies and bias
VDD vdd 0 {vsup}
IREF vdd ibias 10u
XBIAS ibias ib1 ib2 ib3 vcm vdd 0 bias
XL2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1
VTT ttrim 0 {trim_temp}
VRL vrefl 0 {vref}

* ota1 with resistive feedback
* RF from each output and RF to a level that puts the inputs at the loop's summing-node level
* with the outputs at their common mode, a third of the supply
XOTA sn sp outp outn ib1 vcm vdd 0 cmo cmo ota1
XRFP outp sp 0 rppd w=1u l=600u
XRGP sp vb 0 rppd w=1u l=600u
XRFN outn sn 0 rppd w=1u l=600u
XRGN sn vb 0 rppd w=1u l=600u
VB vb 0 {2*vsum - vsup/3}

* summing-node networks at code 64, one copy of each a side
* far ends on FAR, swept from VSS to the supply: the bridge output for RF, CX for the cancel pair
* near ends on the summing-node level through zero-volt probes
VCTL ctl 0 0
EFAR far 0 ctl 0 {vsup}
VSUM s 0 {vsum}
VH h 0 {vsup}
VL l 0 0
XRFP1 far fp l h h h h h h 0 rf_array
VIFP fp s 0
XRFN1 far fn l h h h h h h 0 rf_array
VIFN fn s 0
XRCP far cp l h h h h h h 0 rf2_array
VICP cp s 0
XRCN far cn l h h h h h h 0 rf2_array
VICN cn s 0
XRGP gnp 0 l h h h h h h 0 rf2_array
VIGP gnp s 0
XRGN gnn 0 l h h h h h h 0 rf2_array
VIGN gnn s 0

* CS1 halves, top plates driven for AC alone
VCS cs 0 dc 0 ac 1
VCPA cs cpa 0
XCPA cpa 0 cap_cmim w=18.26u l=18.26u
VCPB cs cpb 0
XCPB cpb 0 cap_cmim w=18.26u l=18.26u
VCNA cs cna 0
XCNA cna 0 cap_cmim w=18.26u l=18.26u
VCNB cs cnb 0
XCNB cnb 0 cap_cmim w=18.26u l=18.26u

.control
set wr_singlescale
set wr_vecnames

* trim conditions
alterparam trim = 1
reset
op
let trim_temp = v(ttrim)
option temp = $&trim_temp
dc vctl 0 1 1
let vsup = v(vdd)[0]
let vsum = v(s)[0]
let vref = v(vrefl)[0]
let offset = v(sn)[0] - v(sp)[0]
let fp_lo = i(vifp)[0]
let fp_hi = i(vifp)[1]
let fn_lo = i(vifn)[0]
let fn_hi = i(vifn)[1]
let cp_lo = i(vicp)[0]
let cp_hi = i(vicp)[1]
let cn_lo = i(vicn)[0]
let cn_hi = i(vicn)[1]
let gp = i(vigp)[0]
let gn = i(vign)[0]
wrdata budget_trim.txt vsup vsum vref offset fp_lo fp_hi fn_lo fn_hi cp_lo cp_hi cn_lo cn_hi gp gn
ac lin 1 1e6 1e6
let cpa = abs(imag(i(vcpa))) / (2 * pi * 1e6)
let cpb = abs(imag(i(vcpb))) / (2 * pi * 1e6)
let cna = abs(imag(i(vcna))) / (2 * pi * 1e6)
let cnb = abs(imag(i(vcnb))) / (2 * pi * 1e6)
wrdata budget_trim_cs1.txt cpa cpb cna cnb

* corner
alterparam trim = 0
reset
dc vctl 0 1 1
let vsup = v(vdd)[0]
let vsum = v(s)[0]
let vref = v(vrefl)[0]
let offset = v(sn)[0] - v(sp)[0]
let fp_lo = i(vifp)[0]
let fp_hi = i(vifp)[1]
let fn_lo = i(vifn)[0]
let fn_hi = i(vifn)[1]
let cp_lo = i(vicp)[0]
let cp_hi = i(vicp)[1]
let cn_lo = i(vicn)[0]
let cn_hi = i(vicn)[1]
let gp = i(vigp)[0]
let gn = i(vign)[0]
wrdata budget_corner.txt vsup vsum vref offset fp_lo fp_hi fn_lo fn_hi cp_lo cp_hi cn_lo cn_hi gp gn
ac lin 1 1e6 1e6
let cpa = abs(imag(i(vcpa))) / (2 * pi * 1e6)
let cpb = abs(imag(i(vcpb))) / (2 * pi * 1e6)
let cna = abs(imag(i(vcna))) / (2 * pi * 1e6)
let cnb = abs(imag(i(vcnb))) / (2 * pi * 1e6)
wrdata budget_corner_cs1.txt cpa cpb cna cnb

* RF at the trim supply over the temperature range, for the drift that the trim target centres
alterparam trim = 1
reset
foreach temperature 0 27 85
  option temp = $temperature
  dc vctl 1 1 1
  let rf_p = (v(vdd) - v(s)) / i(vifp)
  let rf_n = (v(vdd) - v(s)) / i(vifn)
  wrdata budget_rf_{$temperature}c.txt rf_p rf_n
end
.endc
.end
