kaibeam-rotator noise figure estimate at maximum gain, state 0
.include ../ip/kaibeam_rotator.spice
.include ../ip/vector_modulator.spice
.include ../build/gen/state_table.spice
.include chain_controls.spice
.include chain_codes.spice

vsrc src 0 dc 0 ac 2
* A noiseless source resistance, so the noise factor refers the chain's own noise to a source at 290 K.
rsrc src rfin 50 noisy=0
.include chain_dut.spice

.control
noise v(rfout) vsrc lin 3 2.35e9 2.45e9
setplot noise1
let source_density = 4 * 1.380649e-23 * 290 * 50
let figure = 10 * log10(1 + inoise_spectrum[2]^2 / source_density)
echo noise_figure_db = $&figure
.endc
.end
