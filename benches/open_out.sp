bedeit with its output open, a small kick at out
.include ../cells/bedeit.spice
.param input_cm={vdd-2.4}
.param slow_on=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}

* REFERENCE, RESET AND MODE PINS THROUGH 50 OHM
* slow rises at 0.1 ms when the row asks for it, so the operating point is found with the trim gate
* on cd and the open cut switch never leaves it without a DC path.
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Rrst 0 rst 50
Rhold 0 hold 50
Vslow slow_src 0 pwl(0 0 0.1m 0 {0.1m+2n} {slow_on*vccd})
Rslow slow_src slow 50

* QUIET INPUT
Vcm cm 0 {input_cm}
Rinp cm vinp 50
Rinn cm vinn 50

* DRIVER, OUTPUT OPEN
* Nothing but the kick reaches out: an electrode that lost contact, or a multiplexer between
* electrodes.
.nodeset v(out)={vdd/2}
* The cut latch has two DC states with rst low. The reset at power-up leaves it clear, so the
* nodeset picks that state. Both names are given, the drawn leaves' and the extracted top cell's,
* and ngspice passes over the one that is absent.
.nodeset v(xdut.xclamp.cut_lv)=0 v(xdut.xclamp_cut_lv)=0
Xdut vdd vccd 0 vinp vinn vref rst hold slow out bedeit

* KICK
* 1 fC into out through 1 fF at 0.3 ms
Vkick kick_src 0 pwl(0 0 0.3m 0 {0.3m+1n} 1)
Rkick kick_src kick 50
Ckick kick out 1f

.control
save out vref vdd xdut.cut
tran 0.2u 2m 0 0.2u
if abs(v(out)[0] - v(vref)[0]) > 0.1
  echo "operating point failed: out does not start at vref"
  quit 1
end
* The cut latch has two states with rst low, and gmin stepping can settle it set.
if v(xdut.cut)[0] > v(vdd)[0]/2
  echo "operating point failed: the cut latch came up set"
  quit 1
end
meas tran out_max max v(out) from=1.5m to=2m
meas tran out_min min v(out) from=1.5m to=2m
meas tran kick_max max v(out) from=0.3m to=0.35m
meas tran kick_min min v(out) from=0.3m to=0.35m
let open_out_mv = 1e3*(out_max - out_min)
let kick_mv = 1e3*(kick_max - kick_min)
echo "kick_mv = $&kick_mv"
echo "open_out_mv = $&open_out_mv"
.endc
.end
