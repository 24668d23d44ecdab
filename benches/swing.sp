bedeit output swing at 100 kHz into 7 kohm
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start={vccd} release=10u freq=100e3
.param first=20u hold=30u amp0=0.011 amp_step=0.0018

* STAIRCASE OF INPUT AMPLITUDES
* Each step holds three whole cycles and changes at a zero crossing, so the output sees no jump.
Vcm cm 0 {input_cm}
Binp_src inp_src cm v = (amp0 + amp_step*floor(max(time - first, 0)/hold))*sin(2*pi*freq*time)
Binn_src inn_src cm v = -(amp0 + amp_step*floor(max(time - first, 0)/hold))*sin(2*pi*freq*time)
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block 7k
Cblock block 0 10u

.control
set wr_singlescale
set wr_vecnames
tran 40n 950u 0 40n
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)[0]) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
wrdata swing.dat v(out) i(vsense)
.endc
.end
