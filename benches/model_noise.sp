Forbit model, sense amplifier noise at its trip point
* ============================================================================
* model_noise.sp  Input-referred noise of the sense amplifier
* ============================================================================

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Sense amplifier held at its trip point
* ----------------------------------------------------------------------------
* sae is high and both inputs sit at the supply, so the nominal latch rests
* at its metastable point, where the noise decides.
vsae sae 0 {vdd}
vbl  bl  0 dc {vdd} ac 1
vblb blb 0 {vdd}
xsense bl blb sae out outb vdd 0 sense_amp

.nodeset v(xsense.latch_out)={vdd / 2} v(xsense.latch_outb)={vdd / 2}
.csparam vsup={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let latch_split = v(xsense.latch_out) - v(xsense.latch_outb)
print latch_split
noise v(xsense.latch_out, xsense.latch_outb) vbl dec 20 1k 100g
setplot noise1
let frequency_point = frequency
let input_density = inoise_spectrum
wrdata noise.txt frequency_point input_density
.endc

.end
