bedeit input stage step response
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u step=10m

* SMALL DIFFERENTIAL STEP
* A 0.2 ns edge is faster than the follower loop, so its ringing shows.
Vcm cm 0 {input_cm}
Vinp_src inp_src cm pwl(0 0 1u 0 1.0002u {step})
Vinn_src inn_src cm pwl(0 0 1u 0 1.0002u {-step})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block 1k
Cblock block 0 10u

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 1.5u 0 0.05n
* The cut latch has two states with rst low, and gmin stepping can settle it set.
if v(xdut.cut)[0] > v(vdd)[0]/2
  echo "operating point failed: the cut latch came up set"
  quit 1
end
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)[0]) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
let vrx = v(xdut.xinput.xa) - v(xdut.xinput.xb)
wrdata step.dat vrx
.endc
.end
