bedeit model: a frame of the sequencer
.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @CARD@
.include @DRIVER@
.param input_cm=@INPUT_CM@ amp=@AMPLITUDE@

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50

* SEQUENCER
* Its own reset is held for the first microsecond. The harness clocks it at 50 MHz inside Icarus.
* Every output reaches the analog side 2 us after the clock edge that sets it, longer than the
* largest time step (1 us), so d_cosim never has to cut a step back to an output.
Vreset reset_src 0 pwl(0 0 1u 0 1.002u {vccd})
areset [reset_src] [reset_d] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=1.0
* d_cosim lists a vector from its top bit down.
asequencer [reset_d] [w4_d w3_d w2_d w1_d w0_d slow_d hold_d f3_d f2_d f1_d f0_d rst_d] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=2e-6
alogic [rst_d hold_d slow_d] [rst_src hold_src slow_src] logic_out
.model logic_out dac_bridge out_low=0 out_high=@VCCD@ t_rise=1n t_fall=1n
Rrst rst_src rst 50
Rhold hold_src hold 50
Rslow slow_src slow 50
aflags [f0_d f1_d f2_d f3_d] [f0 f1 f2 f3] flag_out
.model flag_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* INPUT SINE AT THE SELECTED FREQUENCY
* The phase is the integral of the frequency, in cycles, so the sine stays continuous when the
* index steps during a reset.
Bindex index 0 V = floor(v(f0)+0.5) + 2*floor(v(f1)+0.5) + 4*floor(v(f2)+0.5) + 8*floor(v(f3)+0.5)
Bfreq fsel 0 V = @TABLE@
Bphase 0 phase I = v(fsel)
Cphase phase 0 1
Rphase phase 0 1e15
Vcm cm 0 {input_cm}
Binp inp_src cm V = amp*sin(2*pi*v(phase))
Binn inn_src cm V = -amp*sin(2*pi*v(phase))
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* DRIVER AND TISSUE
* The blocking capacitor starts empty, so the first reset must charge it to vref.
Xdut vdd vccd 0 vinp vinn vref rst hold slow out bedeit
Vsense out load 0
Rtissue load block @RTISSUE@
Cblock block 0 10u

* WINDOW INTEGRALS
* In-phase and quadrature parts of the load current, in mA s, and the output level against vref, in V s.
Bcos 0 qcos I = 1e3*i(vsense)*cos(2*pi*v(phase))
Ccos qcos 0 1
Rcos qcos 0 1e15
Bsin 0 qsin I = 1e3*i(vsense)*sin(2*pi*v(phase))
Csin qsin 0 1
Rsin qsin 0 1e15
Blevel 0 qlevel I = v(out) - v(vref)
Clevel qlevel 0 1
Rlevel qlevel 0 1e15

.ic v(block)=0 v(phase)=0 v(qcos)=0 v(qsin)=0 v(qlevel)=0

.control
save qcos qsin qlevel rst hold slow f0 f1 f2 f3 out vref block
tran @STEP@ @STOP@ @START@ @MAXSTEP@ uic
linearize qcos qsin qlevel rst hold slow f0 f1 f2 f3 out vref block
set wr_singlescale
set wr_vecnames
wrdata frame.dat v(qcos) v(qsin) v(qlevel) v(rst) v(hold) v(slow) v(f0) v(f1) v(f2) v(f3) v(out) v(vref) v(block)
.endc
.end
