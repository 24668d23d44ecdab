input stage transconductance into its output stage loads
.include ../../cells/input_stage.spice

* INPUT STAGE
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd-2.4}
Vdp vinp cm 0
Vdn cm vinn 0
Iin vdd ib_in 20u $ bias output
Xdut vdd 0 vinp vinn vbp po pbo ib_in input_stage

* CASCODE GATE GENERATORS
* Copies of the output stage's generators, at their nominal bias currents.
Igp1 vbp 0 20u
XGP1 vbp vbp gp1 gp1 sky130_fd_pr__pfet_g5v0d10v5 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as XMgp1
XRGP1 vdd gp1 0 sky130_fd_pr__res_high_po w=1.41 l=120 $ as XRgp1
Igp2 vbpo 0 80u
XGP2 vbpo vbpo gp2 gp2 sky130_fd_pr__pfet_g5v0d10v5 W=72 L=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ as XMgp2
XRGP2 vdd gp2 0 sky130_fd_pr__res_high_po w=5.73 l=120 $ as XRgp2

* OUTPUT STAGE LOADS
* po drives the PMOS output cascode into out at vref, pbo the diode branch.
Vmpo po po_load 0
XPC out vbpo po_load po_load sky130_fd_pr__pfet_g5v0d10v5 W=640 L=1 nf=32 ad=185.6 as=185.6 pd=1298.6 ps=1298.6 $ as XMpc
Vout out 0 {vdd/2}
Vmpbo pbo pbo_load 0
XPBC trim vbp pbo_load pbo_load sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ as XMpbc
XND trim trim 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=8 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ as XMnd, without its cascode

.control
op
let po_ua = i(vmpo)*1e6
let pbo_ua = i(vmpbo)*1e6
let idd_ua = -i(vdd)*1e6
echo "po_ua = $&po_ua"
echo "pbo_ua = $&pbo_ua"
echo "idd_ua = $&idd_ua"

* 10 mV differential step, split across the inputs
alter vdp dc=2.5m
alter vdn dc=2.5m
op
let po_now = i(vmpo)
let pbo_now = i(vmpbo)
set po_high = "$&po_now"
set pbo_high = "$&pbo_now"
alter vdp dc=-2.5m
alter vdn dc=-2.5m
op
let po_high = $po_high
let pbo_high = $pbo_high
let gm_po_ms = (po_high - i(vmpo))/10e-3*1e3
let gm_pbo_ms = (i(vmpbo) - pbo_high)/10e-3*1e3
let copy_ratio = gm_po_ms/gm_pbo_ms
echo "gm_po_ms = $&gm_po_ms"
echo "gm_pbo_ms = $&gm_pbo_ms"
echo "copy_ratio = $&copy_ratio"
.endc
.end
