second integrator OTA loop gains, switches held in each phase
.include ../cells/quant3.spice

* supplies, bias and reference
VDD vdd 0 {vdd}
IREFA vdd ibiasa 10u
IREFB vdd ibiasb 10u
XBA ibiasa iba iqa ibxa vcma vdd 0 bias
XBB ibiasb ibb iqb ibxb vcmb vdd 0 bias
VREFS vrefs 0 {vref}
RREF vrefs vref 20

* phase levels through 200 ohm
RHI vdd hi 200
RLO 0 lo 200

* int1 outputs at mid-rail
VY1 y1s 0 {vdd/2}
RY1PA y1s y1pa 1k
RY1NA y1s y1na 1k
RY1PB y1s y1pb 1k
RY1NB y1s y1nb 1k

* copy A holds P1 (transfer, CMFB refresh); copy B holds P2 (sample, CMFB sensing)
XSCA y1pa y1na spa sna y2pa y2na hi lo hi lo hi lo lo vdd 0 int2_sc
XOTA ia_p ia_n y2pa y2na cga iba vdd 0 ota2
XCMA y2pa y2na cna iba vcma hi lo lo hi vdd 0 int2_cmfb
XQA y1pa y1na y2pa y2na hi lo lo hi lo hi lo hi vref qpa qna iqa vcma vdd 0 quant3
CWPA y2pa 0 50f
CWNA y2na 0 50f

XSCB y1pb y1nb spb snb y2pb y2nb lo hi lo hi lo hi lo vdd 0 int2_sc
XOTB ib_p ib_n y2pb y2nb cgb ibb vdd 0 ota2
XCMB y2pb y2nb cnb ibb vcmb lo hi hi lo vdd 0 int2_cmfb
XQB y1pb y1nb y2pb y2nb lo hi hi lo hi lo hi lo vref qpb qnb iqb vcmb vdd 0 quant3
CWPB y2pb 0 50f
CWNB y2nb 0 50f

* break both loops: the inductors close them at DC, the capacitors inject at AC
* Summing nodes sit at VSS in DC, as the sampled right plates set them.
LDPA spa ia_p 1G
LDNA sna ia_n 1G
LSPA spa 0 1G
LSNA sna 0 1G
CDPA dpa ia_p 1
CDNA dna ia_n 1
VDPA dpa 0 dc 0 ac 0.5
VDNA dna 0 dc 0 ac -0.5
LCA cna cga 1G
LCDA cna vca 1G
VCA vca 0 0.35
CCA cma cga 1
VCMA cma 0 dc 0 ac 0

LDPB spb ib_p 1G
LDNB snb ib_n 1G
LSPB spb 0 1G
LSNB snb 0 1G
CDPB dpb ib_p 1
CDNB dnb ib_n 1
VDPB dpb 0 dc 0 ac 0.5
VDNB dnb 0 dc 0 ac -0.5
LCB cnb cgb 1G
LCDB cnb vcb 1G
VCB vcb 0 0.35
CCB cmb cgb 1
VCMB cmb 0 dc 0 ac 0

.options rshunt=1e12 gmin=1e-11
* start the SR latches of the load quantizers in one state, so the operating point converges
.nodeset v(qpa)=0 v(qna)=0 v(qpb)=0 v(qnb)=0 v(xqa.xcp.qb)={vdd} v(xqa.xcn.qb)={vdd} v(xqb.xcp.qb)={vdd} v(xqb.xcn.qb)={vdd}
.control
* set each control voltage so that the output common mode sits at VCM
let loa = 0.1
let hia = 0.7
let lob = 0.1
let hib = 0.7
let k = 0
while k < 26
  let ma = (loa + hia) / 2
  let mb = (lob + hib) / 2
  alter vca dc = ma
  alter vcb dc = mb
  op
  if (v(y2pa) + v(y2na)) / 2 > v(vcma)
    let loa = ma
  else
    let hia = ma
  end
  if (v(y2pb) + v(y2nb)) / 2 > v(vcmb)
    let lob = mb
  else
    let hib = mb
  end
  let k = k + 1
end
let cma_err = (v(y2pa) + v(y2na)) / 2 - v(vcma)
let cmb_err = (v(y2pb) + v(y2nb)) / 2 - v(vcmb)
echo "common-mode error A $&cma_err B $&cmb_err"

* stop without results when the common mode was not found
if abs(cma_err) > 0.01 or abs(cmb_err) > 0.01
  echo "output common mode not reached, no loop gain written"
  quit 1
end

* differential loops
ac dec 40 1k 3G
let ta = -(v(spa) - v(sna)) / (v(ia_p) - v(ia_n))
let tb = -(v(spb) - v(snb)) / (v(ib_p) - v(ib_n))
let ta_db = db(ta)
let ta_ph = cph(ta) * 180 / pi
let tb_db = db(tb)
let tb_ph = cph(tb) * 180 / pi
wrdata ota2_dm_p1.txt ta_db ta_ph
wrdata ota2_dm_p2.txt tb_db tb_ph

* common-mode loop in the sensing phase
alter @vdpa[acmag] = 0
alter @vdna[acmag] = 0
alter @vdpb[acmag] = 0
alter @vdnb[acmag] = 0
alter @vcmb[acmag] = 1
ac dec 40 1k 3G
let tc = -v(cnb) / v(cgb)
let tc_db = db(tc)
let tc_ph = cph(tc) * 180 / pi
wrdata ota2_cm_p2.txt tc_db tc_ph
.endc
.end
