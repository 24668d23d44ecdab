bedeit drive at 1 MHz into 1 kohm
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start={vccd} release=2u amp=0.125 freq=1e6

* NOMINAL DIFFERENTIAL INPUT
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
tran 5n 12u 0 5n
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)[0]) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
meas tran imax max i(vsense) from=7u to=12u
meas tran imin min i(vsense) from=7u to=12u
meas tran ivdd avg i(vdd) from=7u to=12u
meas tran ivccd avg i(vccd) from=7u to=12u
let iout_mapp = (imax - imin)*1e3
let power_mw = -(ivdd*supply + ivccd*logic_supply)*1e3
echo "iout_mapp = $&iout_mapp"
echo "power_mw = $&power_mw"
.endc
.end
