Forbit model, sense amplifier offset samples
* ============================================================================
* model_offset.sp  One binary-search step over the offset samples
* ============================================================================

vsupply vdd 0 {vdd}
vsae sae_source 0 pwl(0 0 0.1n 0 0.2n {vdd})

* ----------------------------------------------------------------------------
* Samples
* ----------------------------------------------------------------------------
* The model bench repeats each *@repeat block once a sample, with @ as the
* sample's index. Each sample has its own bitlines on the column's
* capacitance behind 1 Mohm, so kick-back stays on them. dv@ is bl - blb.
* The sense enable driver drives 16 amplifiers and their sae wire, which a
* buf_2 (2.24 um) into one amplifier and one column's wire matches (sae rise
* 63 against 69 ps, 10 to 90%, at tt, with the driver's first 32 um PMOS).
* Each pair also carries the column's write driver, off and holding d at 0,
* whose cross-coupled PMOS pull the bitlines as in a read.

*@repeat
vbl@  bl_source@  0 {vdd - (abs(dv@) - dv@) / 2}
vblb@ blb_source@ 0 {vdd - (abs(dv@) + dv@) / 2}
rbl@  bl_source@  bl@  1meg
rblb@ blb_source@ blb@ 1meg
cbl@  bl@  0 {cbl}
cblb@ blb@ 0 {cbl}
xbuffer_sae@ sae@ sae_source vdd 0 sg13g2_buf_2
csae@ sae@ 0 {cwire_sae}
xsense@ bl@ blb@ sae@ out@ outb@ vdd 0 sense_amp
xwrite@ bl@ blb@ 0 0 vdd 0 write_driver
*@end

.option klu reltol=1e-3
.csparam vsup={vdd}

.control
set num_threads=1
tran 20p 1.2n
*@repeat
let latch_split@ = v(xsense@.latch_out) - v(xsense@.latch_outb)
meas tran split@ find latch_split@ at=1.15n
*@end
.endc

.end
