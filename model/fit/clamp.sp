bedeit model fit: reset clamp
.include @HEADER@
.include @NETLIST@

* CLAMP IN RESET
Vdd vdd 0 {vdd}
Vccd vccd 0 {vccd}
Vvref vref_src 0 {vdd/2}
Rvref vref_src vref 50
Vrst rst_src 0 {vccd}
Rrst rst_src rst 50
Rhold 0 hold 50
Rslow 0 slow 50
Xclamp vdd vccd 0 rst hold slow out vref rsth rsthb run cut cutb clamp
Iforce 0 out 0

.control
save out vref
op
let start_v = v(out) - v(vref)
set start = "$&start_v"
alter iforce dc=10e-6
op
let ron_kohm = (v(out) - v(vref) - $start)/10e-6/1e3
echo "ron_kohm = $&ron_kohm"
.endc
.end
