.subckt bias vdd vss ib_in ib_out ib_sv

* CORE
XMN1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/ID 15, near weak inversion for a PTAT core
XMN2 pg nb ns vss sky130_fd_pr__nfet_g5v0d10v5 W=640 L=2 nf=16 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ K = 8, same 40 um fingers as MN1
XR1 ns vss vss sky130_fd_pr__res_high_po w=1.41 l=17.14 $ 4.2 kohm for 20 uA at tt, on a drawn width
XMP1 p1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 6 for matching
XMP1C nb pc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, gm/ID 12
XMP2 p2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 6 for matching
XMP2C pg pc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, gm/ID 12

* CASCODE BIAS
XMNB pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half of MN1, 10 uA
XMPB pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, leaves 0.6 to 1.1 V on each mirror device

* OUTPUTS
XMPI pi pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of MP2
XMPIC ib_in pc pi vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, holds the copy over the load range
XMPO po pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of MP2
XMPOC ib_out pc po vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode
XMPS ps pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of MP2
XMPSC ib_sv pc ps vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode

* START-UP
XMSP1 sm vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, two in series give under 1.3 uA
XMSP2 sx vss sm vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on
XMSN sx nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pulls sx to within 10 mV of vss once nb is up
XMS vdd sx nb vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source on nb, so Vgs goes below 0 once the core runs

* GATE DECOUPLING
* These hold pg and pc at vdd and nb at vss while the supply ramps. Without them displacement
* current starts the core on its own at some corners, and a dead start-up device would go unseen.
XCPG pg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCPC pc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCNB nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias
