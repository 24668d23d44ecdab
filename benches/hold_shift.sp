bedeit output DC shift when the servo is held, 10 kHz
.include ../cells/bedeit.spice
.param input_cm={vdd-2.4}
.param rtissue=7k freq=10e3 amp=0.02 delay=0
.param slow_at=1m hold_at=6m drop_at=9.2m

* SUPPLIES
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}

* REFERENCE, RESET AND MODE PINS THROUGH 50 OHM
* Both mode edges sit on the sequencer's 100 us grid, so they meet the sine at one phase, and
* the sweep delays the sine instead. A sine that started at its peak would put a DC input into
* the initial transient solution, so each one starts at zero. The run starts from the settled loop, so 1 ms at full gain
* stands in for the first half of the settle interval. slow and hold fall together after the
* 32 windows with rst still low, which only a pin sequence other than the sequencer's does.
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Rrst 0 rst 50
Vslow slow_src 0 pwl(0 0 {slow_at} 0 {slow_at+2n} {vccd} {drop_at} {vccd} {drop_at+2n} 0)
Rslow slow_src slow 50
Vhold hold_src 0 pwl(0 0 {hold_at} 0 {hold_at+2n} {vccd} {drop_at} {vccd} {drop_at+2n} 0)
Rhold hold_src hold 50

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 ac 0.5 sin(0 {amp} {freq} {delay})
Vinn_src inn_src cm dc 0 ac 0.5 180 sin(0 {-amp} {freq} {delay})
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* DRIVER
* The nodeset steers the operating point away from the solution with Cd at a rail.
.nodeset v(out)={vdd/2}
* The cut latch has two DC states with rst low. The reset at power-up leaves it clear, so the
* nodeset picks that state. Both names are given, the drawn leaves' and the extracted top cell's,
* and ngspice passes over the one that is absent.
.nodeset v(xdut.xclamp.cut_lv)=0 v(xdut.xclamp_cut_lv)=0
Xdut vdd vccd 0 vinp vinn vref rst hold slow out bedeit

* TISSUE LOAD
Vsense out load 0
Rtissue load block {rtissue}
Cblock block 0 10u

* LEVEL INTEGRATOR
* v(level) is the integral of out - vref, so the difference of two exact samples gives a window's
* DC level. meas avg would start and end a window on the nearest time step, which at 10 kHz and
* 5 us steps shifts the mean of a 1.2 Vpp sine by tens of mV.
Venable enable 0 pwl(0 0 1n 1)
Blevel 0 level I=(v(out)-v(vref))*v(enable)
Clevel level 0 1
Rlevel level 0 1e12

.control
save out vref level vsense#branch vdd xdut.cut

* AMPLITUDE
* 1.2 Vpp into 7 kohm, 1 mApp into 600 ohm, set from the closed loop's gain at 10 kHz.
op
if abs(i(vsense)) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
* The cut latch has two states with rst low, and gmin stepping can settle it set.
if v(xdut.cut) > v(vdd)/2
  echo "operating point failed: the cut latch came up set"
  quit 1
end
ac lin 1 10e3 10e3
let gain = abs(i(vsense))
let target = 0.5e-3
if @rtissue[resistance] > 1e3
  let target = 0.6/@rtissue[resistance]
end
let amp_set = target/(2*gain)
set amp_value = "$&amp_set"
alterparam amp = $amp_value

* PHASES OF THE MODE EDGES AGAINST THE SINE
set worst_value = 0
set exit_value = 0
foreach phase 0 45 90 135 180 225 270 315
  let delay = $phase/360/10e3
  set delay_value = "$&delay"
  alterparam delay = $delay_value
  reset
  tran 5u 12.45m 0 5u
  let worst = $worst_value
  let exit_worst = $exit_value
  if abs(i(vsense)[0]) > 1e-6
    echo "operating point failed: the blocking capacitor carries DC"
    quit 1
  end
  if abs(v(out)[0] - v(vref)[0]) > 0.1
    echo "operating point failed: out does not start at vref"
    quit 1
  end
  meas tran before_start find v(level) at=5.9m
  meas tran before_end find v(level) at=6m
  let before = (before_end - before_start)/100u
  if abs(before) > 0.1
    echo "level integrator failed: out sits $&before V from vref before hold"
    quit 1
  end
  let shift = 0
  let k = 0
  while k < 32
    let from_t = 6m + k*100u
    let to_t = from_t + 100u
    set from_value = "$&from_t"
    set to_value = "$&to_t"
    meas tran window_start find v(level) at=$from_value
    meas tran window_end find v(level) at=$to_value
    let window = (window_end - window_start)/100u
    let moved = abs(window - before)
    if moved > shift
      let shift = moved
    end
    let k = k + 1
  end
  let shift_mv = 1e3*shift
  echo "shift_{$phase}_mv = $&shift_mv"
  if shift_mv > worst
    let worst = shift_mv
  end
  set worst_value = "$&worst"

  * MODE EXIT
  meas tran drop_start find v(level) at=9.1m
  meas tran drop_end find v(level) at=9.2m
  let before_drop = (drop_end - drop_start)/100u
  let exit_move = 0
  let exit_signed = 0
  let k = 0
  while k < 32
    let from_t = 9.2m + k*100u
    let to_t = from_t + 100u
    set from_value = "$&from_t"
    set to_value = "$&to_t"
    meas tran window_start find v(level) at=$from_value
    meas tran window_end find v(level) at=$to_value
    let window = (window_end - window_start)/100u
    let moved = abs(window - before_drop)
    if moved > exit_move
      let exit_move = moved
      let exit_signed = window - before_drop
    end
    let k = k + 1
  end
  let exit_mv = 1e3*exit_signed
  echo "exit_{$phase}_mv = $&exit_mv"
  if 1e3*exit_move > exit_worst
    let exit_worst = 1e3*exit_move
  end
  set exit_value = "$&exit_worst"

end
echo "hold_shift_mv = $worst_value"
echo "mode_exit_mv = $exit_value"
.endc
.end
