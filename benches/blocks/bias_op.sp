bias operating point at its loads
.include ../../cells/bias.spice

* BIAS WITH DIODE LOADS
Vdd vdd 0 {vdd}
XBIAS vdd 0 ib_in ib_out ib_sv bias
Vmeterin ib_in load_in 0
Vmeterout ib_out load_out 0
Vmetersv ib_sv load_sv 0
XLOADIN load_in load_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADOUT load_out load_out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADSV load_sv load_sv 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COPY AGAINST LOAD VOLTAGE
* A second instance has ib_sv forced across the consumers' range, so the first keeps its real loads.
Vddcopy vddcopy 0 {vdd}
XCOPY vddcopy 0 copy_in copy_out copy_sv bias
XCOPYIN copy_in copy_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOPYOUT copy_out copy_out 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vforce copy_sv 0 0.8

.control
op
let iin_ua = i(vmeterin)*1e6
let iout_ua = i(vmeterout)*1e6
let isv_ua = i(vmetersv)*1e6
let itotal_ua = -i(vdd)*1e6
let load_v = v(load_in)
* The start-up device is judged by its gate-source voltage, because a bench-side meter cannot
* reach it and device names do not survive extraction.
let startup_vgs_mv = (v(xbias.sx)-v(xbias.nb))*1e3
echo "iin_ua = $&iin_ua"
echo "iout_ua = $&iout_ua"
echo "isv_ua = $&isv_ua"
echo "itotal_ua = $&itotal_ua"
echo "load_v = $&load_v"
echo "startup_vgs_mv = $&startup_vgs_mv"

dc vforce 0.8 1.3 0.5
let low = i(vforce)[0]
let high = i(vforce)[1]
let copy_shift_pct = (high - low)/low*100
echo "copy_shift_pct = $&copy_shift_pct"
.endc
.end
