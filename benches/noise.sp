bedeit output current noise into 1 kohm
.include ../cells/bedeit.spice
.include fixture.spice
.param rst_start=0 release=1u

* ngspice refuses .noise under KLU, so the deck pins the sparse solver.
.options sparse

* DIFFERENTIAL INPUT
Vcm cm 0 {input_cm}
Vinp_src inp_src cm dc 0 ac 0.5
Vinn_src inn_src cm dc 0 ac -0.5
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* TISSUE LOAD
Vsense out load 0
Rtissue load block 1k
Cblock block 0 10u

* CURRENT PROBE
* .noise only takes a node voltage as its output, so the load current is read as 1 V per A.
Hprobe probe 0 Vsense 1

.control
set wr_singlescale
set wr_vecnames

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

* transconductance for the input-referred figure
ac dec 10 100e3 10e6
let gm_ac = mag(v(probe))
meas ac gm_1mhz find gm_ac at=1e6
set gm_value = "$&gm_1mhz"

* density
* The sweep has 20 points a decade from 1 kHz, so the decades fall on points 20, 40, 60 and 80.
noise v(probe) Vinp_src dec 20 1e3 100e6
setplot noise1
let density = onoise_spectrum*1e12
let frequency_error = abs(frequency[20]/10e3 - 1) + abs(frequency[40]/100e3 - 1) + abs(frequency[60]/1e6 - 1) + abs(frequency[80]/10e6 - 1)
if frequency_error > 1e-6
  echo "noise sweep points do not fall on the decades"
  quit 1
end
* vecmin passes over a NaN, so a NaN is found by comparing the vector with itself.
let density_positive = vecmin(density) gt 0
let density_nan = vecmax(density ne density)
if density_positive < 0.5 or density_nan > 0.5
  echo "noise density is not a positive number"
  quit 1
end
let n10k = density[20]
let n100k = density[40]
let n1m = density[60]
let n10m = density[80]
set n10k_value = "$&n10k"
set n100k_value = "$&n100k"
set n1m_value = "$&n1m"
set n10m_value = "$&n10m"
wrdata noise.dat density

* integral over the band
noise v(probe) Vinp_src dec 50 10e3 10e6
setplot noise4
let integrated_na = onoise_total*1e9
let gm_ms = $gm_value*1e3
let input_1mhz_nv = $n1m_value/$gm_value*1e-3

echo "noise_10khz_pa = $n10k_value"
echo "noise_100khz_pa = $n100k_value"
echo "noise_1mhz_pa = $n1m_value"
echo "noise_10mhz_pa = $n10m_value"
echo "noise_band_na = $&integrated_na"
echo "gm_1mhz_ms = $&gm_ms"
echo "input_noise_1mhz_nv = $&input_1mhz_nv"
.endc
.end
