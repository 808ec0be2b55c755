distamp noise: noise figure at 1 GHz and over the band, high range
.param range_level = {vdd}
.include benches/amplifier.inc

* KLU gives wrong .noise results
.options sparse

* 50 ohm source, noiseless: F = 1 + added noise / 4kT0R at the source
* A resistor's own temp= does not give 290 K noise in ngspice 45.
vsrc src cm dc 0 ac 1
rsrc src in 50 noisy=0

* output into a noiseless 100 ohm, so only the two-port's noise counts
xdut in out vgb iref range en vdd 0 distamp
rload out vdd 100 noisy=0

.control
noise v(out) vsrc lin 3 0.99e9 1.01e9

* step back from the integrated plot to the spectrum
setplot previous
let source_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum[1]^2/source_density)
echo "nf_db = $&nf"

* the spectrum over the band, for the datasheet
noise v(out) vsrc lin 59 0.1e9 3e9
setplot previous
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata noise.txt nf_db
.endc
.end
