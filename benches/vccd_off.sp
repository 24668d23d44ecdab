bedeit power-up on vdd alone, 600 ohm
.include ../cells/bedeit.spice

* SUPPLIES
* vdd ramps up with vccd held at 0 V, so every level shifter must find its state through lvoff.
Vdd vdd 0 pwl(0 0 100u {vdd})
Vccd vccd 0 0

* INPUTS THROUGH 50 OHM, FOLLOWING THE RAMP
Bcm cm 0 v = v(vdd) - 2.4 > 0 ? v(vdd) - 2.4 : 0
Rinp cm vinp 50
Rinn cm vinn 50
Bref vref_src 0 v = v(vdd)/2
Rref vref_src vref 50
Rrst 0 rst 50
Rhold 0 hold 50
Rslow 0 slow 50

* DRIVER
Xdut vdd vccd 0 vinp vinn vref rst hold slow out bedeit

* LOAD
* The blocking capacitor holds the final vref from the start, as it would after a short loss of
* the supplies.
Vsense out load 0
Rtissue load block 600
Cblock block 0 10u
.ic v(block)={vdd/2}

.csparam supply={vdd}

.control
tran 1u 1m 0 1u
if abs(v(block)[0] - supply/2) > 1e-3
  echo "operating point failed: the blocking capacitor does not start at vref"
  quit 1
end

* judged from 100 us after the end of the ramp
let error = abs(v(out) - v(vref))
let current = abs(i(vsense))
meas tran error_max max error from=200u to=1m > /dev/null
meas tran current_max max current from=200u to=1m > /dev/null
meas tran rsth_min min v(xdut.rsth) from=200u to=1m > /dev/null
meas tran rsthb_max max v(xdut.rsthb) from=200u to=1m > /dev/null
meas tran run_min min v(xdut.run) from=200u to=1m > /dev/null
meas tran cut_max max v(xdut.cut) from=200u to=1m > /dev/null
let iout_max_ua = current_max*1e6
let rsth_min_v = rsth_min
let rsthb_max_v = rsthb_max
let run_min_v = run_min
let cut_max_v = cut_max
echo "iout_max_ua = $&iout_max_ua"
echo "rsth_min_v = $&rsth_min_v"
echo "rsthb_max_v = $&rsthb_max_v"
echo "run_min_v = $&run_min_v"
echo "cut_max_v = $&cut_max_v"

if rsth_min < 0.9*supply
  echo "rsth fell below 0.9 vdd without vccd"
  quit 1
end
if rsthb_max > 0.1*supply
  echo "rsthb rose above 0.1 vdd without vccd"
  quit 1
end
if run_min < 0.9*supply
  echo "run fell below 0.9 vdd without vccd"
  quit 1
end
if cut_max > 0.1*supply
  echo "cut rose above 0.1 vdd without vccd"
  quit 1
end

let vccd_off_mv = error_max*1000
echo "vccd_off_mv = $&vccd_off_mv"
.endc
.end
