Forbit model, sense amplifier noise at the start of sensing
* ============================================================================
* model_noise.sp  Input-referred noise of the sense amplifier
* ============================================================================

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Sense amplifier just after sae rises
* ----------------------------------------------------------------------------
* The latch nodes are held at their reset level, so the loop has no gain, as
* in the input phase of a read before the latch regenerates. Held at its trip
* point instead, the latch gave the gain of its loop. The output is the
* differential current that the pair draws from the two nodes, read through
* the holding sources.
* Both bitlines sit at the precharge level. The smallest differentials, where
* read errors come from, are sensed near it, and the noise falls as the
* common mode drops (21.8 against 17.1 nV/rtHz at tt for 85 mV lower).
vsae sae 0 {vdd}
vbl  bl  0 dc {vdd} ac 1
vblb blb 0 {vdd}
xsense bl blb sae out outb vdd 0 sense_amp

vhold_out   vdd        xsense.latch_out  0
vhold_outb  vdd        xsense.latch_outb 0
hsense_out  sense_out  0 vhold_out  1k
hsense_outb sense_outb 0 vhold_outb 1k

* simulator temperature for the hand figure
btemperature temperature 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* input pair
let gm_m1 = @n.xsense.xm1.nsg13_lv_nmos[gm]
let gm_m2 = @n.xsense.xm2.nsg13_lv_nmos[gm]
let vds_m1 = v(xsense.drain_bl) - v(xsense.tail)
let vdsat_m1 = @n.xsense.xm1.nsg13_lv_nmos[vdss]
let i_out = i(vhold_out)
let i_outb = i(vhold_outb)
let temperature_c = v(temperature)
print gm_m1 gm_m2 vds_m1 vdsat_m1 i_out i_outb temperature_c

noise v(sense_out, sense_outb) vbl dec 20 1k 100g
setplot noise1
let frequency_point = frequency
let input_density = inoise_spectrum
wrdata noise.txt frequency_point input_density
.endc

.end
