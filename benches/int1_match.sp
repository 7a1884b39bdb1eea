first integrator matching
VDD vdd 0 {vdd}
IREF vdd ibias 10u
XBIAS ibias ib1 ib2 ib3 vcm vdd 0 bias
XL2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ota1 with resistive feedback, inputs at 0.33 V with the outputs at a third of VDD
XOTA sn sp outp outn ib1 vcm vdd 0 cmo cmo ota1
XRFP outp sp 0 rppd w=2u l=640u b=20
XRGP sp vg 0 rppd w=2u l=780u b=24
XRFN outn sn 0 rppd w=2u l=640u b=20
XRGN sn vg 0 rppd w=2u l=780u b=24
VG vg 0 {(0.33*1420 - vdd/3*780)/640}

* RF pair and cancel pairs at code 54 (bypass drive is the inverted code)
VA a 0 {vdd}
VB b 0 0.33
VH h 0 {vdd}
VL l 0 0
VIP a ap 0
XRP ap b h l l h l l h 0 rf_array
VIN a an 0
XRN an b h l l h l l h 0 rf_array
VICP a cp 0
XRCP cp b h l l h l l h 0 rf2_array
VICN a cn 0
XRCN cn b h l l h l l h 0 rf2_array

* CS1 halves, P side against N side
VCS cs 0 dc 0 ac 1
VCP cs csp 0
XCPA csp 0 cap_cmim w=18.26u l=18.26u
XCPB csp 0 cap_cmim w=18.26u l=18.26u
VCN cs csn 0
XCNA csn 0 cap_cmim w=18.26u l=18.26u
XCNB csn 0 cap_cmim w=18.26u l=18.26u

.control
op

* refer the offset through the dividers' gain as simulated, since the kit draws a bent rppd
* (b + 1) x l long: 1 + 21 x 640 / (25 x 780) = 1.69
let offset_gain = 0.5 * ((v(outp) - v(vg)) / (v(sp) - v(vg)) + (v(outn) - v(vg)) / (v(sn) - v(vg)))
let ota1_offset_mv = 1000 * (v(outp) - v(outn)) / offset_gain
let rf_pn_pct = 100 * (i(vin) / i(vip) - 1)
let cancel_pn_pct = 100 * (i(vicn) / i(vicp) - 1)
print offset_gain ota1_offset_mv rf_pn_pct cancel_pn_pct
ac lin 1 1meg 1meg
let cs1_pn_pct = 100 * (imag(i(vcp)) / imag(i(vcn)) - 1)
print cs1_pn_pct
.endc
.end
