noise of one res_xhigh_po unit fed by a current source, against 4kT/R
Ifeed 0 top dc 10n ac 1
Xunit top 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=6.34

.control
set num_threads=1
* R from the .ac at 1 kHz, 4kT/R at 27 C as a voltage density across it
ac lin 1 1k 1k
let ohms = real(v(top))
let expected = sqrt(4 * 1.380649e-23 * 300.15 * ohms)
echo "unit_ohms = $&ohms"
echo "thermal_density = $&expected"
noise v(top) ifeed lin 2 1k 2k
setplot previous
let density = onoise_spectrum[0]
echo "noise_density = $&density"
.endc
.end
