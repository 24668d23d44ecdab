bedeit THD at 1 mApp, 1 MHz into 1 kohm
.include ../cells/bedeit.spice
.include fixture.spice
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
set wr_singlescale
set wr_vecnames

* first run sets the input for exactly 1 mApp
tran 5n 8u 0 5n
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)[0]) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
meas tran imax max i(vsense) from=5u to=8u
meas tran imin min i(vsense) from=5u to=8u
let first_run_mapp = (imax - imin)*1e3
let amp_set = 0.125/first_run_mapp
echo "first_run_mapp = $&first_run_mapp"
set amp_value = "$&amp_set"
alterparam amp = $amp_value
reset

tran 4n 12u 0 4n
wrdata thd.dat i(vsense)
.endc
.end
