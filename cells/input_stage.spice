.subckt input_stage vdd vss vinp vinn vbp po pbo ib_in

* BIAS MIRROR
XMbd ib_in ib_in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode, L 2 for matching
XMsa da ib_in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=76 L=2 nf=4 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 380 uA, follower plus shift current, 265 uA left at 14.7 uA of bias
XMsb db ib_in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=76 L=2 nf=4 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ matched to XMsa
XMsh sh ib_in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA for the shift sources
XMshd sh sh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA diode
XMisa ga sh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shift current into ga
XMisb gb sh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shift current into gb

* LEVEL SHIFT
* M1's drain sits 0.76 V below the M2 gate. That gives M1 its Vsd at the fast pfet corners without
* squeezing the sink at the slow ones, and the drop grows with temperature as the thresholds fall.
* The capacitors make the shift a battery for signals.
* Each shift resistor is three stripes in series, as drawn, so the contact heads of the joints
* are in the schematic too.
XRsha_1 ga sa_1 vss sky130_fd_pr__res_high_po w=0.69 l=25.97 $ 38 kohm in three, 0.76 V at 20 uA
XRsha_2 sa_1 sa_2 vss sky130_fd_pr__res_high_po w=0.69 l=25.97
XRsha_3 sa_2 da vss sky130_fd_pr__res_high_po w=0.69 l=25.97
XRshb_1 gb sb_1 vss sky130_fd_pr__res_high_po w=0.69 l=25.97 $ matched to XRsha
XRshb_2 sb_1 sb_2 vss sky130_fd_pr__res_high_po w=0.69 l=25.97
XRshb_3 sb_2 db vss sky130_fd_pr__res_high_po w=0.69 l=25.97
XCsha_1 da ga sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ bypass, about twice the gate load of ga
XCsha_2 da ga sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCshb_1 db gb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCsha
XCshb_2 db gb sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FLIPPED FOLLOWER A
XM1a da vinp xa xa sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=40 ad=116 as=116 pd=800.6 ps=800.6 $ 0.12 V overdrive
XM2a ya ga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ gm/ID 6, mirrored to the output
* The M2 cascodes sit in their own n-wells tied to their sources, as the output cascodes do.
XM2ca xa vbp ya ya sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ holds M2a at the Vsd of its output copy

* FLIPPED FOLLOWER B
XM1b db vinn xb xb sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=40 ad=116 as=116 pd=800.6 ps=800.6 $ matched to XM1a
XM2b yb gb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ matched to XM2a
XM2cb xb vbp yb yb sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ matched to XM2ca

* OUTPUT COPIES
XMpo po ga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=320 L=1 nf=32 ad=92.8 as=92.8 pd=640.6 ps=640.6 $ alpha 2 copy of M2a
XMpb pbo gb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ unit copy of M2b

* RX
XRx xa xb vss sky130_fd_pr__res_high_po W=1.41 L=7.3 $ 1.96 kohm, 2 kohm less the follower and mirror gain loss
.ends input_stage
