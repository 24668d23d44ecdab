bedeit model: THD of the load current at a set current
.control
pre_osdi @OSDI@
.endc
.include @HEADER@
.include @CARD@
.include @DRIVER@
.include @FIXTURE@
.param rst_start={vccd} release=1u amp=@AMPLITUDE@ freq=@FREQ@

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 sin(0 {amp} {freq} {release})
Vinn_src inn_src cm dc 0 sin(0 {-amp} {freq} {release})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block @RTISSUE@
Cblock block 0 10u

.control
set wr_singlescale
save i(vsense)

* first run, at the nominal input scaled to the target, sets the input for the target current
tran @STEP@ @STOP@ 0 @STEP@
meas tran imax max i(vsense) from=@FROM@ to=@STOP@
meas tran imin min i(vsense) from=@FROM@ to=@STOP@
let first_run_mapp = (imax - imin)*1e3
let amp_set = @AMPLITUDE@*@TARGET@*1e3/first_run_mapp
echo "first_run_mapp = $&first_run_mapp"
set amp_value = "$&amp_set"
alterparam amp = $amp_value
reset

tran @STEP@ @STOP@ 0 @STEP@
wrdata thd.dat i(vsense)
.endc
.end
