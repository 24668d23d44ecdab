bedeit output admittance with the servo held
.include ../cells/bedeit.spice
.param input_cm={vdd-2.4}
.param itest=10u amp=0 rtissue=7k

* SUPPLIES
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}

* REFERENCE, RESET AND MODE PINS THROUGH 50 OHM
* slow rises at 2 us and hold at 4 us, after an operating point with the loop closed.
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Rrst 0 rst 50
Vslow slow_src 0 pwl(0 0 2u 0 2.002u {vccd})
Rslow slow_src slow 50
Vhold hold_src 0 pwl(0 0 4u 0 4.002u {vccd})
Rhold hold_src hold 50

* INPUT
* Quiet for the admittance, a 10 kHz sine for the THD.
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 ac 0.5 sin(0 {amp} 10e3 4u)
Vinn_src inn_src cm dc 0 ac 0.5 180 sin(0 {-amp} 10e3 4u)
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

* WINDOW EDGES
* Breakpoints put time steps on the edges of the windows that the measures integrate over.
Vgrid grid 0 pwl(0 0 30u 0 104u 1 130u 0 304u 1)
Rgrid grid 0 1k

* LOAD AND TEST CURRENT
* The load only keeps the DC level of out. Vport meters the current into out itself, so the
* driver's admittance is read without subtracting the load.
Vport port out 0
Vsense port load 0
Rtissue load block {rtissue}
Cblock block 0 10u
Iac 0 port dc 0 ac 1
I10k 0 port dc 0 sin(0 {itest} 10e3 10u)
I20k 0 port dc 0 sin(0 {itest} 20e3 10u)
I50k 0 port dc 0 sin(0 {itest} 50e3 10u)

.control
* SERVO CLOSED
* The operating point with the loop closed is valid here, so the 10 kHz admittance comes from AC.
save out vref vport#branch vsense#branch vdd xdut.cut
op
if abs(i(vport)) > 1e-6
  echo "operating point failed: the blocking capacitor carries DC"
  quit 1
end
* The cut latch has two states with rst low, and gmin stepping can settle it set.
if v(xdut.cut) > v(vdd)/2
  echo "operating point failed: the cut latch came up set"
  quit 1
end
alter @iac[acmag] = 0
ac lin 1 10e3 10e3
let gain = abs(i(vsense))
let amp_set = 0.5e-3/(2*gain)
set amp_value = "$&amp_set"
alter @iac[acmag] = 1
alter @vinp_src[acmag] = 0
alter @vinn_src[acmag] = 0
ac lin 1 10e3 10e3
let y_closed = i(vport)/v(out)
let g_closed = real(y_closed)
let b_closed = imag(y_closed)
set g_closed_value = "$&g_closed"
set b_closed_value = "$&b_closed"

* SERVO HELD
* No operating point exists with the integrator stopped, so the held admittance comes from a
* transient: three test tones over the 100 us that holds whole periods of each.
tran 20n 130u 0 50n
let start = 30u
let stop = 130u
foreach freq 10e3 20e3 50e3
  let w = 2*pi*$freq
  let vr = v(out)*cos(w*time)
  let vi = -v(out)*sin(w*time)
  let ir = i(vport)*cos(w*time)
  let ii = -i(vport)*sin(w*time)
  meas tran vr_int integ vr from=30u to=130u
  meas tran vi_int integ vi from=30u to=130u
  meas tran ir_int integ ir from=30u to=130u
  meas tran ii_int integ ii from=30u to=130u
  let g = (ir_int*vr_int + ii_int*vi_int)/(vr_int^2 + vi_int^2)
  let b = (ii_int*vr_int - ir_int*vi_int)/(vr_int^2 + vi_int^2)
  let rout_kohm = 1e-3/g
  echo "rout_hold_{$freq}_kohm = $&rout_kohm"
  if $freq = 10e3
    let g_held = g
    let b_held = b
  end
  if $freq = 10e3
    let rout_min = rout_kohm
  else
    if rout_kohm < rout_min
      let rout_min = rout_kohm
    end
  end
end
echo "rout_hold_kohm = $&rout_min"

* LOAD DEPENDENCE AT 10 KHZ
* The load current is the driver's Norton current times Zout/(Zout + Zload), so between 600 ohm
* and 7 kohm (each in series with 10 uF) it moves by |Z600 - Z7k|/|Zout + Z7k|.
let xc = 1/(2*pi*10e3*10e-6)
let zr_held = g_held/(g_held^2 + b_held^2)
let zi_held = -b_held/(g_held^2 + b_held^2)
let held_pct = 100*6400/sqrt((zr_held + 7000)^2 + (zi_held - xc)^2)
let g_closed = $g_closed_value
let b_closed = $b_closed_value
let zr_closed = g_closed/(g_closed^2 + b_closed^2)
let zi_closed = -b_closed/(g_closed^2 + b_closed^2)
let closed_pct = 100*6400/sqrt((zr_closed + 7000)^2 + (zi_closed - xc)^2)
echo "hold_vector_10k_pct = $&held_pct"
echo "closed_vector_10k_pct = $&closed_pct"

* THD IN HOLD
* 1 mApp at 10 kHz into 600 ohm, over the two periods after the first.
alterparam itest = 0
alterparam rtissue = 600
alterparam amp = $amp_value
reset
tran 20n 304u 0 100n
if abs(v(out)[0] - v(vref)[0]) > 0.1
  echo "operating point failed: out does not start at vref"
  quit 1
end
let power = 0
let h = 1
while h < 10
  let w = 2*pi*10e3*h
  let ic = i(vsense)*cos(w*time)
  let is = i(vsense)*sin(w*time)
  meas tran cos_int integ ic from=104u to=304u
  meas tran sin_int integ is from=104u to=304u
  let a2 = cos_int^2 + sin_int^2
  if h = 1
    let fundamental = a2
  else
    let power = power + a2
  end
  let h = h + 1
end
let thd = 10*log10(power/fundamental)
let ipp = 2e3*2*sqrt(fundamental)/200u
echo "hold_thd_db = $&thd"
echo "hold_iout_mapp = $&ipp"
.endc
.end
