distamp noise: noise figure at 1 GHz and over the band, high range
.param range_level = {vdd}
.include benches/amplifier.inc

* driving stage held at vcm: the noise figure is defined for a bare 50 ohm source
.include benches/common_mode.inc

* KLU gives wrong .noise results
.options sparse

* 50 ohm source, noiseless: F = 1 + added noise / 4kT0R at the source
* A resistor's own temp= does not give 290 K noise in ngspice 45.
vsrc src cm dc 0 ac 1
rsrc src in 50 noisy=0

* output into a noiseless 100 ohm, so only the two-port's noise counts
xdut in out vgb vcm iref range en vdd 0 distamp
rload out vdd 100 noisy=0

* held copy: vgb and vcas each on 1 uF to ground
* vcas is a port of da_core but not of distamp, so this copy is assembled from
* distamp's parts as a second circuit in the deck, with its own reference,
* follower, source and load. The product above stays exactly as built, and the
* two circuits share only ideal sources, so neither adds noise to the other.
irefheld vdd irefheld dc 100u
ecmsenseheld cmsenseheld 0 vcmheld 0 1
rcmheld cmsenseheld cmheld 1meg noisy=0
ccmheld cmheld 0 1u
vsrcheld srcheld cmheld dc 0 ac 1
rsrcheld srcheld inheld 50 noisy=0
xgateheld inheld g1held g2held g3held g4held gtheld 0 gate_line
xdrainheld dtheld d1held d2held d3held d4held outheld 0 drain_line
xcoreheld g1held g2held g3held g4held d1held d2held d3held d4held gtheld dtheld
+ vgbheld gtheld vcmheld vcasheld irefheld range en vdd 0 da_core
rloadheld outheld vdd 100 noisy=0
cvgbheld vgbheld 0 1u
cvcasheld vcasheld 0 1u

* No save here: in ngspice 45 any save short of "save all" stops .noise
* with "no data saved for Noise analysis".
.control
noise v(out) vsrc lin 3 0.99e9 1.01e9

* step back from the integrated plot to the spectrum
setplot previous
let source_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum[1]^2/source_density)
echo "nf_db = $&nf"

* both spectra, 20 points a decade from 16 MHz
* The sweep stops at 3.2 GHz, because a stop at 3 GHz ends it at 2.85 GHz and
* the band's top must be interpolated between points.
set wr_singlescale
set wr_vecnames
noise v(out) vsrc dec 20 16e6 3.2e9
setplot previous
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata noise.txt nf_db

noise v(outheld) vsrcheld dec 20 16e6 3.2e9
setplot previous
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata noise_held.txt nf_db
.endc
.end
