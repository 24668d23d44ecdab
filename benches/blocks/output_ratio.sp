output stage current ratio from pbo to out, with po and pbo fed from pfet sources
.include ../../cells/output_stage.spice

* OUTPUT STAGE
Vdd vdd 0 {vdd}
Iout vdd ib_out 20u $ bias output
Vrsth rsth 0 0
Vrsthb rsthb 0 {vdd}
Xdut vdd 0 vbp po pbo trim rsth rsthb out ib_out output_stage

* PFET SOURCES
* Copies of the input stage's output devices, each fed from its own diode.
Irefa ga 0 360u $ M2a current at tt
XDA ga ga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ as XM2a
XPO po ga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=320 L=1 nf=32 ad=92.8 as=92.8 pd=640.6 ps=640.6 $ as XMpo
Irefb gb 0 360u $ M2b current at tt
XDB gb gb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ as XM2b
Vmpbo pbo_src pbo 0
XPB pbo_src gb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ as XMpb

* OUTPUT AT VREF
Vout out_src 0 {vdd/2}
Vmout out_src out 0

.control
op
let pbo_ua = i(vmpbo)*1e6
let sink_ua = i(vmout)*1e6
let idd_ua = -i(vdd)*1e6
echo "pbo_ua = $&pbo_ua"
echo "sink_ua = $&sink_ua"
echo "idd_ua = $&idd_ua"

* pbo current moved by 5% either way
alter irefb dc=378u
op
let pbo_now = i(vmpbo)
let out_now = i(vmout)
set pbo_high = "$&pbo_now"
set out_high = "$&out_now"
alter irefb dc=342u
op
let pbo_high = $pbo_high
let out_high = $out_high
let current_ratio = (out_high - i(vmout))/(pbo_high - i(vmpbo))
echo "current_ratio = $&current_ratio"

* output resistance with both halves on
alter irefb dc=360u
dc vout 1.4 1.9 0.1
let slope = deriv(i(vmout))
let rout_kohm = 1/mean(slope)/1e3
echo "rout_kohm = $&rout_kohm"
.endc
.end
