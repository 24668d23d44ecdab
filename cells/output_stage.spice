.subckt output_stage vdd vss vbp po pbo trim rsth rsthb out ib_out

* BIAS
XMob ib_out ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
XMk1 vbp ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA each
XMk2 vbpo ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 uA, keeps the output cascode gate stiff
XMk3 pk ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpk pk pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA diode
XMpk1 vbn pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA each
XMpk2 vbno pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 80 uA, keeps the output cascode gate stiff

* CASCODE GATE GENERATORS
* Each generator is a diode at the density of its cascode on top of a resistor. The diode then
* copies the cascode's Vgs, and the resistor adds the mirror's Vds.
* That drop is a bias current times a poly resistor, so it follows the mirror's Vdsat with
* temperature instead of growing with the diode's overdrive.
XMgp1 vbp vbp gp1 gp1 sky130_fd_pr__pfet_g5v0d10v5 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ density of XMpbc and XM2c
XRgp1_1 vdd rp1_1 vss sky130_fd_pr__res_high_po w=1.41 l=29.24 $ 28 kohm in four stripes as drawn, 0.56 V across the PMOS mirror
XRgp1_2 rp1_1 rp1_2 vss sky130_fd_pr__res_high_po w=1.41 l=29.24
XRgp1_3 rp1_2 rp1_3 vss sky130_fd_pr__res_high_po w=1.41 l=29.24
XRgp1_4 rp1_3 gp1 vss sky130_fd_pr__res_high_po w=1.41 l=29.24
XMgp2 vbpo vbpo gp2 gp2 sky130_fd_pr__pfet_g5v0d10v5 W=72 L=1.5 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ density of XMpc
XRgp2_1 vdd rp2_1 vss sky130_fd_pr__res_high_po w=5.73 l=29.1 $ a quarter of XRgp1 at four times the current
XRgp2_2 rp2_1 rp2_2 vss sky130_fd_pr__res_high_po w=5.73 l=29.1
XRgp2_3 rp2_2 rp2_3 vss sky130_fd_pr__res_high_po w=5.73 l=29.1
XRgp2_4 rp2_3 gp2 vss sky130_fd_pr__res_high_po w=5.73 l=29.1
XMgn1 vbn vbn gn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ density of XMndc
XRgn1_1 gn1 rn1_1 vss sky130_fd_pr__res_high_po w=1.41 l=22.6 $ 22 kohm in four stripes as drawn, 0.44 V across the NMOS mirror
XRgn1_2 rn1_1 rn1_2 vss sky130_fd_pr__res_high_po w=1.41 l=22.6
XRgn1_3 rn1_2 rn1_3 vss sky130_fd_pr__res_high_po w=1.41 l=22.6
XRgn1_4 rn1_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=22.6
XMgn2 vbno vbno gn2 vss sky130_fd_pr__nfet_g5v0d10v5 W=36 L=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ density of XMnc
XRgn2_1 gn2 rn2_1 vss sky130_fd_pr__res_high_po w=5.73 l=22.54 $ a quarter of XRgn1 at four times the current
XRgn2_2 rn2_1 rn2_2 vss sky130_fd_pr__res_high_po w=5.73 l=22.54
XRgn2_3 rn2_2 rn2_3 vss sky130_fd_pr__res_high_po w=5.73 l=22.54
XRgn2_4 rn2_3 vss vss sky130_fd_pr__res_high_po w=5.73 l=22.54

* PMOS HALF
* The PMOS cascodes and their generator diodes sit in their own n-wells tied to their sources.
* With the well on vdd, drain-to-well current of the output cascode at ss_cold cut the output
* resistance to 140 kohm.
XMpc out vbpo po po sky130_fd_pr__pfet_g5v0d10v5 W=640 L=1.5 nf=32 ad=185.6 as=185.6 pd=1298.6 ps=1298.6 $ cascode, L 1.5 for the output resistance, no longer to keep the half as fast as the NMOS one

* COPY OF M2B
XMpbc trim vbp pbo pbo sky130_fd_pr__pfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ same Vsd as XMpo

* NMOS HALF
XMndc trim vbn nd vss sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ diode branch cascode
XMnd nd trim vss vss sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=8 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 360 uA diode
XMno no trim vss vss sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ alpha 2 copy
XMnc out vbno no vss sky130_fd_pr__nfet_g5v0d10v5 W=320 L=2 nf=16 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ cascode, L 2 for the output resistance

* RESET CUT-OFF
XMsp vbpo rsthb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode gate to vdd in reset
XMsn vbno rsth vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode gate to vss in reset
XCbp vbpo vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ holds the cascode gate against the Cgd kick from out
XCbn vbno vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* GATE HOLD
* vbp is shared by the M2 cascodes and the trim branch cascode. Without these capacitors trim
* moved vbp through Cgd, the M2 cascodes passed it to the followers, and the second harmonic
* at 10 MHz rose to -39 dBc.
XCvbp_1 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 3.6 pF against about 30 kohm of generator
XCvbp_2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ same hold as the output cascode gates
.ends output_stage
