.subckt clamp vdd vccd vss rst hold slow out vref rsth rsthb run cut cutb

* INPUT BUFFERS ON VCCD
XMBP1 rstb_lv rst vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L, light load
XMBN1 rstb_lv rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum L, light load
XMBP2 rst_lv rstb_lv vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L, light load
XMBN2 rst_lv rstb_lv vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum L, light load
XMHP1 holdb_lv hold vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the rst buffer
XMHN1 holdb_lv hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHP2 hold_lv holdb_lv vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN2 hold_lv holdb_lv vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP slowb_lv slow vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the rst buffer
XMSN slowb_lv slow vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GAIN CUT LATCH
* slow or hold sets the latch and only rst clears it. While the loop runs slow, cd moves up to 14
* times as far as the trim gate, so rejoining the two outside reset would step out by up to 0.4 V.
* rst_lv cuts the pull-up of cut_lv as it pulls cut_lv down, so reset wins with no ratio fight.
* Benches that start with rst low leave the latch's state to the operating point. cut_lv has weak
* pull-ups and a wide pull-down chain, so that both Newton and gmin stepping settle clear there.
XMCP1 cut_head rst_lv vccd vccd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, for the operating point; cut still follows slow within 20 ns
XMCP2 cut_lv slowb_lv cut_head vccd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, behind XMCP1
XMCP3 cut_lv holdb_lv cut_head vccd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP4 cut_lv cutb_lv cut_head vccd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the set state
XMCN1 cut_lv rst_lv vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the buffers, no ratio to meet
XMCN2 cut_lv cutb_lv cut_stack2 vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wide, for the operating point; the chain opens before cut_lv rises
XMCN3 cut_stack2 holdb_lv cut_stack1 vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMCN4 cut_stack1 slowb_lv vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMCP5 cutb_lv cut_lv vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the buffers, many times XMCP1
XMCN5 cutb_lv cut_lv vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEVEL SHIFTERS
XMLN1 shift_b rst_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the latch by 18x at vccd 1.62 V
XMLN2 shift rstb_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the latch by 18x at vccd 1.62 V
XMLP1 shift_b shift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch, long L
XMLP2 shift shift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch, long L
XMHLN1 hshift_b hold_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the rst shifter
XMHLN2 hshift holdb_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHLP1 hshift_b hshift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHLP2 hshift hshift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLN1 cshift_b cut_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the rst shifter
XMCLN2 cshift cutb_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCLP1 cshift_b cshift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLP2 cshift cshift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STATE WITHOUT VCCD
* With vccd absent no shifter input is driven and each latch would keep whatever state leakage
* gives it. lvoff rises, and each latch is pulled into reset, hold low and cut low.
* The pull-up's gate is on vccd rather than vss, so it draws 0.9 uA at most with vccd up instead
* of 2.6 uA, and turns fully on only when vccd is gone.
XMVP lvoff vccd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.9 uA at most (ff, -20 C, 3.6 V)
XMVN lvoff vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvoff under 10 mV with vccd up
XMPR shift_b lvoff vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset state, 5x a fully on latch PMOS
XMPH hshift lvoff vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold low
XMPC cshift lvoff vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cut low

* OUTPUT DRIVERS
XMDP1 rsth shift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 140 fF of gates and wire in about 0.5 ns
XMDN1 rsth shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 fF of gates and wire in about 0.5 ns
XMDP2 rsthb shift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 140 fF of gates and wire in about 0.5 ns
XMDN2 rsthb shift vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 fF of gates and wire in about 0.5 ns
XMDP3 run hshift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate
XMDN3 run hshift vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP4 cut cshift_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate
XMDN4 cut cshift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP5 cutb cshift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate
XMDN5 cutb cshift vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH
XMSN out rsth tie vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries the low end of 0.9 to 2.1 V
XMSP out rsthb tie vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries the high end, wider for hole mobility
XRS tie vref vss sky130_fd_pr__res_high_po w=5.73 l=10.57 $ about 650 ohm, flat over the range, wide for the first charge of the blocking capacitor

.ends clamp
