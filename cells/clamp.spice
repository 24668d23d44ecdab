.subckt clamp vdd vccd vss rst out vref rsth rsthb

* INPUT BUFFER ON VCCD
XMBP1 rstb_lv rst vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L, light load
XMBN1 rstb_lv rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum L, light load
XMBP2 rst_lv rstb_lv vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L, light load
XMBN2 rst_lv rstb_lv vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum L, light load

* LEVEL SHIFTER
XMLN1 shift_b rst_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the latch by 18x at vccd 1.62 V
XMLN2 shift rstb_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the latch by 18x at vccd 1.62 V
XMLP1 shift_b shift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch, long L
XMLP2 shift shift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch, long L

* OUTPUT DRIVERS
XMDP1 rsth shift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 140 fF of gates and wire in about 0.5 ns
XMDN1 rsth shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 fF of gates and wire in about 0.5 ns
XMDP2 rsthb shift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 140 fF of gates and wire in about 0.5 ns
XMDN2 rsthb shift vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 fF of gates and wire in about 0.5 ns

* SWITCH
XMSN out rsth tie vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries the low end of 0.9 to 2.1 V
XMSP out rsthb tie vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries the high end, wider for hole mobility
XRS tie vref vss sky130_fd_pr__res_high_po w=5.73 l=10.57 $ about 650 ohm, flat over the range, wide for the first charge of the blocking capacitor

.ends clamp
