* INPUT COMMON MODE
.param input_cm={vdd-2.4}

* SUPPLIES
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}

* REFERENCE AND RESET THROUGH 50 OHM
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Vrst rst_src 0 pwl(0 {rst_start} {release} {rst_start} {release+2n} 0)
Rrst rst_src rst 50

* MODE PINS THROUGH 50 OHM
* slow rises at slow_rise, which by default lies beyond every run, so a deck that sets neither
* parameter keeps it low. A deck sets slow_start={vccd} to hold it high from the operating point.
.param slow_start=0 slow_rise=10
Rhold 0 hold 50
Vslow slow_src 0 pwl(0 {slow_start} {slow_rise} {slow_start} {slow_rise+2n} {vccd})
Rslow slow_src slow 50

* DRIVER
* The cut latch has two DC states with rst low. The reset at power-up leaves it clear, so the
* nodeset picks that state. Both names are given, the drawn leaves' and the extracted top cell's,
* and ngspice passes over the one that is absent.
.nodeset v(xdut.xclamp.cut_lv)=0 v(xdut.xclamp_cut_lv)=0
Xdut vdd vccd 0 vinp vinn vref rst hold slow out bedeit

* SUPPLY VALUES FOR THE CONTROL SCRIPT
.csparam supply={vdd}
.csparam logic_supply={vccd}
