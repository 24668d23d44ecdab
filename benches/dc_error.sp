bedeit DC error from vref
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u

* QUIET INPUT
Vcm cm 0 {input_cm}
Rinp cm vinp 50
Rinn cm vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block 600
Cblock block 0 10u

.control
op
* A failed operating point falls back to a transient one, which leaves the blocking capacitor uncharged.
if abs(i(vsense)) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
* The cut latch has two states with rst low, and gmin stepping can settle it set.
if v(xdut.cut) > v(vdd)/2
  echo "operating point failed: the cut latch came up set"
  quit 1
end
let dc_error_mv = abs(v(out) - v(vref))*1e3
echo "dc_error_mv = $&dc_error_mv"
.endc
.end
