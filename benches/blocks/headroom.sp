bedeit saturation margins at the signal peaks, 1 mApp at 1 MHz into 1 kohm
.include ../../cells/bedeit.spice
.include ../fixture.spice
.param rst_start={vccd} release=2u amp=0.125 freq=1e6

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 sin(0 {amp} {freq})
Vinn_src inn_src cm dc 0 sin(0 {-amp} {freq})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block 1k
Cblock block 0 10u

.control
* first run sets the input for exactly 1 mApp
tran 5n 8u 0 5n
meas tran imax max i(vsense) from=5u to=8u
meas tran imin min i(vsense) from=5u to=8u
let first_run_mapp = (imax - imin)*1e3
let amp_set = 0.125/first_run_mapp
set amp_value = "$&amp_set"
alterparam amp = $amp_value
reset

* Vds less Vdsat of each signal-path device, smallest over two periods
save i(vsense) @m.xdut.xinput.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xm2a.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xm2a.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xm2b.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xm2b.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xm2ca.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xm2ca.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xm2cb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xm2cb.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xinput.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xinput.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xinput.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xinput.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xinput.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xoutput.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xoutput.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xoutput.xmpbc.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xoutput.xmpbc.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xoutput.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xoutput.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xoutput.xmndc.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xoutput.xmndc.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xoutput.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xoutput.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 4n 12u 0 4n
let headroom = abs(@m.xdut.xinput.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_m1a min headroom from=10u to=12u
let margin_m1a_mv = worst_m1a*1e3
echo "margin_m1a_mv = $&margin_m1a_mv"
let headroom = abs(@m.xdut.xinput.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_m1b min headroom from=10u to=12u
let margin_m1b_mv = worst_m1b*1e3
echo "margin_m1b_mv = $&margin_m1b_mv"
let headroom = abs(@m.xdut.xinput.xm2a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xm2a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_m2a min headroom from=10u to=12u
let margin_m2a_mv = worst_m2a*1e3
echo "margin_m2a_mv = $&margin_m2a_mv"
let headroom = abs(@m.xdut.xinput.xm2b.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xm2b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_m2b min headroom from=10u to=12u
let margin_m2b_mv = worst_m2b*1e3
echo "margin_m2b_mv = $&margin_m2b_mv"
let headroom = abs(@m.xdut.xinput.xm2ca.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xm2ca.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_m2ca min headroom from=10u to=12u
let margin_m2ca_mv = worst_m2ca*1e3
echo "margin_m2ca_mv = $&margin_m2ca_mv"
let headroom = abs(@m.xdut.xinput.xm2cb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xm2cb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_m2cb min headroom from=10u to=12u
let margin_m2cb_mv = worst_m2cb*1e3
echo "margin_m2cb_mv = $&margin_m2cb_mv"
let headroom = abs(@m.xdut.xinput.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_mpo min headroom from=10u to=12u
let margin_mpo_mv = worst_mpo*1e3
echo "margin_mpo_mv = $&margin_mpo_mv"
let headroom = abs(@m.xdut.xinput.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_mpb min headroom from=10u to=12u
let margin_mpb_mv = worst_mpb*1e3
echo "margin_mpb_mv = $&margin_mpb_mv"
let headroom = abs(@m.xdut.xinput.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
meas tran worst_msa min headroom from=10u to=12u
let margin_msa_mv = worst_msa*1e3
echo "margin_msa_mv = $&margin_msa_mv"
let headroom = abs(@m.xdut.xinput.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xinput.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
meas tran worst_msb min headroom from=10u to=12u
let margin_msb_mv = worst_msb*1e3
echo "margin_msb_mv = $&margin_msb_mv"
let headroom = abs(@m.xdut.xoutput.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xoutput.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_mpc min headroom from=10u to=12u
let margin_mpc_mv = worst_mpc*1e3
echo "margin_mpc_mv = $&margin_mpc_mv"
let headroom = abs(@m.xdut.xoutput.xmpbc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xoutput.xmpbc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
meas tran worst_mpbc min headroom from=10u to=12u
let margin_mpbc_mv = worst_mpbc*1e3
echo "margin_mpbc_mv = $&margin_mpbc_mv"
let headroom = abs(@m.xdut.xoutput.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xoutput.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
meas tran worst_mnd min headroom from=10u to=12u
let margin_mnd_mv = worst_mnd*1e3
echo "margin_mnd_mv = $&margin_mnd_mv"
let headroom = abs(@m.xdut.xoutput.xmndc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xoutput.xmndc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
meas tran worst_mndc min headroom from=10u to=12u
let margin_mndc_mv = worst_mndc*1e3
echo "margin_mndc_mv = $&margin_mndc_mv"
let headroom = abs(@m.xdut.xoutput.xmno.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xoutput.xmno.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
meas tran worst_mno min headroom from=10u to=12u
let margin_mno_mv = worst_mno*1e3
echo "margin_mno_mv = $&margin_mno_mv"
let headroom = abs(@m.xdut.xoutput.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xoutput.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
meas tran worst_mnc min headroom from=10u to=12u
let margin_mnc_mv = worst_mnc*1e3
echo "margin_mnc_mv = $&margin_mnc_mv"
* smallest margin of the followers, M2 and the mirror devices, which must keep 0.1 V
let stage_margin_mv = margin_m1a_mv
foreach name m1b m2a m2b mpo mpb mnd mno
  let candidate = margin_{$name}_mv
  if candidate < stage_margin_mv
    let stage_margin_mv = candidate
  end
end
echo "stage_margin_mv = $&stage_margin_mv"
.endc
.end
