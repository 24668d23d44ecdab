.subckt output_stage vdd vss vbp po pbo trim rsth rsthb out ib_out

* BIAS
XMob ib_out ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
XMk1 vbp ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA each
XMk3 pk ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpk pk pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA diode
XMpk1 vbn pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA each
XMpk2 vbno pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 80 uA, keeps the output cascode gate stiff

* CASCODE GATE GENERATORS
* Each generator is a diode at the density of its cascode on top of a resistor. The diode then
* copies the cascode's Vgs, and the resistor adds the mirror's Vds.
* That drop is a bias current times a poly resistor, so it follows the mirror's Vdsat with
* temperature instead of growing with the diode's overdrive.
* gp1 also sets the level at which the boost amplifier holds po.
XMgp1 vbp vbp gp1 gp1 sky130_fd_pr__pfet_g5v0d10v5 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ density of XMpbc and XM2c
XRgp1_1 vdd rp1_1 vss sky130_fd_pr__res_high_po w=1.41 l=29.24 $ 28 kohm in four stripes as drawn, 0.56 V across the PMOS mirror
XRgp1_2 rp1_1 rp1_2 vss sky130_fd_pr__res_high_po w=1.41 l=29.24
XRgp1_3 rp1_2 rp1_3 vss sky130_fd_pr__res_high_po w=1.41 l=29.24
XRgp1_4 rp1_3 gp1 vss sky130_fd_pr__res_high_po w=1.41 l=29.24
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
XMpc out vbpo po po sky130_fd_pr__pfet_g5v0d10v5 W=640 L=1 nf=32 ad=185.6 as=185.6 pd=1298.6 ps=1298.6 $ L 1 for a low Vdsat and Cgd at the positive peak

* PMOS CASCODE BOOST
* An amplifier drives vbpo to keep po + pbo at 2 gp1, which multiplies the output resistance of the
* PMOS half by its gain of about 30 dB. po is not held still on purpose. pbo moves opposite to
* M2a's drain with the signal, so po follows that drain and XMpo keeps the Vsd of M2a. A fixed po
* cost 18 dB of THD at 10 kHz.
* XCb puts the loop's crossover at 11 to 17 MHz. XMbf drives vbpo from a low impedance, so the
* gate needs no hold capacitor of its own.
XMbt1 tail_po ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XMbt2 tail_pbo ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XMbp boost po tail_po vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbr1 boost_diode gp1 tail_po vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbq boost pbo tail_pbo vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbr2 boost_diode gp1 tail_pbo vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbl1 boost_diode boost_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMbl2 boost boost_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCb boost vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ dominant pole
XMbf vdd boost vbpo vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion, so vbpo sits far enough under boost
XMbs vbpo ib_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA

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
XCbn vbno vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ holds the cascode gate against the Cgd kick from out

* GATE HOLD
* vbp is shared by the M2 cascodes and the trim branch cascode. Without these capacitors trim
* moved vbp through Cgd, the M2 cascodes passed it to the followers, and the second harmonic
* at 10 MHz rose to -39 dBc.
XCvbp_1 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 3.6 pF against about 30 kohm of generator
XCvbp_2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ same hold as the output cascode gates
.ends output_stage
