* Lone poly resistor noise

* the resistor of the noise attempts, l = 3
ipoly 0 poly dc 10u ac 1
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p69 l=3

.control
set num_threads=1
op
let ohm = v(poly)/10u
echo "poly_ohm = $&ohm"

* output noise density at 1 MHz
noise v(poly) ipoly lin 1 1meg 1meg
set noiseplot = $curplot
let density = {$noiseplot}.onoise_spectrum
echo "poly_density = $&density"
.endc
.end
