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

* MODE PINS LOW THROUGH 50 OHM
Rhold 0 hold 50
Rslow 0 slow 50

* DRIVER
Xdut vdd vccd 0 vinp vinn vref rst hold slow out bedeit

* SUPPLY VALUES FOR THE CONTROL SCRIPT
.csparam supply={vdd}
.csparam logic_supply={vccd}
