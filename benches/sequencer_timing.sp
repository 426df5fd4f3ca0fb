* Forbit sequencer timing: write, read, standby and reset in a write

* ============================================================================
* sequencer_timing.sp  Sequencer, replica column and the macro's loads
* ============================================================================

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/forbit.spice
.include $ROOT/spice/replica_column.spice

.csparam vsup = {vdd}

vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* CLK rises at 10, 30, 50, 70 and 90 ns. The cycle at 30 ns writes word 5,
* 50 ns reads word 10, 70 ns is standby and 90 ns writes word 15 until RST_N
* falls 3 ns into it. Inputs move 5 ns before each edge.

vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst rst_n_src 0 pwl(0 0 25n 0 25.1n {vdd} 93n {vdd} 93.1n 0 105n 0 105.1n {vdd})
ven  en_src    0 pwl(0 {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd})
vwe  we_src    0 pwl(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
va0  a0_src    0 pwl(0 {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd})
va1  a1_src    0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd})
va2  a2_src    0 pwl(0 {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd})
va3  a3_src    0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd})
vdev d_even_src 0 {vdd}
vdod d_odd_src  0 pwl(0 0 85n 0 85.1n {vdd})

xbclk clk   clk_src    vdd 0 sg13g2_buf_4
xbrst rst_n rst_n_src  vdd 0 sg13g2_buf_1
xben  en    en_src     vdd 0 sg13g2_buf_1
xbwe  we    we_src     vdd 0 sg13g2_buf_1
xba0  a0    a0_src     vdd 0 sg13g2_buf_1
xba1  a1    a1_src     vdd 0 sg13g2_buf_1
xba2  a2    a2_src     vdd 0 sg13g2_buf_1
xba3  a3    a3_src     vdd 0 sg13g2_buf_1
xbd0  d0    d_even_src vdd 0 sg13g2_buf_1
xbd1  d1    d_odd_src  vdd 0 sg13g2_buf_1
xbd2  d2    d_even_src vdd 0 sg13g2_buf_1
xbd3  d3    d_odd_src  vdd 0 sg13g2_buf_1
xbd4  d4    d_even_src vdd 0 sg13g2_buf_1
xbd5  d5    d_odd_src  vdd 0 sg13g2_buf_1
xbd6  d6    d_even_src vdd 0 sg13g2_buf_1
xbd7  d7    d_odd_src  vdd 0 sg13g2_buf_1
xbd8  d8    d_even_src vdd 0 sg13g2_buf_1
xbd9  d9    d_odd_src  vdd 0 sg13g2_buf_1
xbd10 d10   d_even_src vdd 0 sg13g2_buf_1
xbd11 d11   d_odd_src  vdd 0 sg13g2_buf_1
xbd12 d12   d_even_src vdd 0 sg13g2_buf_1
xbd13 d13   d_odd_src  vdd 0 sg13g2_buf_1
xbd14 d14   d_even_src vdd 0 sg13g2_buf_1
xbd15 d15   d_odd_src  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sequencer, control drivers and row decoder, as in the macro
* ----------------------------------------------------------------------------

xctl clk rst_n en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ wl_en pre_n we_en read_window
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd 0 forbit_control

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* replica column, which fires sae into the 16 column loads
xrep rwl pre_n read_window rbl_done rbl sae vdd vdd 0 replica_column

* access gates of 16 bitcells a row (8.3 fF at tt) with the word-line wiring
* of 16 drawn columns (1.5 fF each as extracted)
cgate0  wl0  0 32.3f
cgate1  wl1  0 32.3f
cgate2  wl2  0 32.3f
cgate3  wl3  0 32.3f
cgate4  wl4  0 32.3f
cgate5  wl5  0 32.3f
cgate6  wl6  0 32.3f
cgate7  wl7  0 32.3f
cgate8  wl8  0 32.3f
cgate9  wl9  0 32.3f
cgate10 wl10 0 32.3f
cgate11 wl11 0 32.3f
cgate12 wl12 0 32.3f
cgate13 wl13 0 32.3f
cgate14 wl14 0 32.3f
cgate15 wl15 0 32.3f

* control wiring of 16 drawn columns, as extracted
cwire_pre_n pre_n 0 17f
cwire_we_en we_en 0 20f
cwire_sae   sae   0 120f

* column peripheries on held bitlines
.subckt column_load pre_n we_en d sae vdd vss
xprecharge vdd vdd pre_n vdd precharge
xwrite     vdd vdd d we_en vdd vss write_driver
xsense     vdd vss sae out outb vdd vss sense_amp
.ends column_load

xcolumn0  pre_n we_en d_q0  sae vdd 0 column_load
xcolumn1  pre_n we_en d_q1  sae vdd 0 column_load
xcolumn2  pre_n we_en d_q2  sae vdd 0 column_load
xcolumn3  pre_n we_en d_q3  sae vdd 0 column_load
xcolumn4  pre_n we_en d_q4  sae vdd 0 column_load
xcolumn5  pre_n we_en d_q5  sae vdd 0 column_load
xcolumn6  pre_n we_en d_q6  sae vdd 0 column_load
xcolumn7  pre_n we_en d_q7  sae vdd 0 column_load
xcolumn8  pre_n we_en d_q8  sae vdd 0 column_load
xcolumn9  pre_n we_en d_q9  sae vdd 0 column_load
xcolumn10 pre_n we_en d_q10 sae vdd 0 column_load
xcolumn11 pre_n we_en d_q11 sae vdd 0 column_load
xcolumn12 pre_n we_en d_q12 sae vdd 0 column_load
xcolumn13 pre_n we_en d_q13 sae vdd 0 column_load
xcolumn14 pre_n we_en d_q14 sae vdd 0 column_load
xcolumn15 pre_n we_en d_q15 sae vdd 0 column_load

* noopiter skips a direct operating-point solve that always fails
.options klu noopiter

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
* Edges are taken at 50% of the supply on the nets the array sees, after the
* macro's drivers. A net that must have settled before the next event is
* taken at 10% or 90%, and pre_n at 90% on its way down, before its PMOS
* turn on.

.control
set num_threads=1
save v(clk) v(rst_n) v(wl_en) v(pre_n) v(we_en) v(sae) v(a_q0) v(a_q1) v(a_q2) v(a_q3) v(wl15)
+ v(xctl.xdec.low1) v(xctl.xdec.low2) v(xctl.xdec.high1) v(xctl.xdec.high2) v(read_window) v(rbl_done)
tran 0.1n 110n

let vs = $&vsup
let half = 0.5 * vs
let high = 0.9 * vs
let low = 0.1 * vs
let failures = 0

* clock to wl_en, both access cycles
let t_wl_write = -1
let t_wl_read = -1
meas tran t_wl_write trig v(clk) val=$&half rise=2 targ v(wl_en) val=$&half rise=1 td=30n
meas tran t_wl_read  trig v(clk) val=$&half rise=3 targ v(wl_en) val=$&half rise=1 td=50n
if t_wl_write < 0 | t_wl_read < 0
  let failures = failures + 1
end

* word-line width
let width_write = -1
let width_read = -1
meas tran width_write trig v(wl_en) val=$&half rise=1 td=30n targ v(wl_en) val=$&half fall=1 td=30n
meas tran width_read  trig v(wl_en) val=$&half rise=1 td=50n targ v(wl_en) val=$&half fall=1 td=50n
if width_write < 0 | width_read < 0
  let failures = failures + 1
end

* wl_en fall to precharge
let gap_write = -1
let gap_read = -1
meas tran gap_write trig v(wl_en) val=$&half fall=1 td=30n targ v(pre_n) val=$&half fall=1 td=40n
meas tran gap_read  trig v(wl_en) val=$&half fall=1 td=50n targ v(pre_n) val=$&half fall=1 td=60n
if gap_write < 0 | gap_read < 0
  let failures = failures + 1
end

* precharge before the next edge
let window_write = -1
let window_read = -1
meas tran window_write trig v(pre_n) val=$&half fall=1 td=40n targ v(clk) val=$&half rise=3
meas tran window_read  trig v(pre_n) val=$&half fall=1 td=60n targ v(clk) val=$&half rise=4
if window_write < 0 | window_read < 0
  let failures = failures + 1
end

* predecode settled ahead of wl_en, read cycle (every address bit moves)
let settle_low1 = -1
let settle_low2 = -1
let settle_high1 = -1
let settle_high2 = -1
let wl_en_read = -1
meas tran settle_low1  when v(xctl.xdec.low1)=$&half  fall=1 td=50n
meas tran settle_low2  when v(xctl.xdec.low2)=$&half  rise=1 td=50n
meas tran settle_high1 when v(xctl.xdec.high1)=$&half fall=1 td=50n
meas tran settle_high2 when v(xctl.xdec.high2)=$&half rise=1 td=50n
meas tran wl_en_read   when v(wl_en)=$&half      rise=1 td=50n
let settled = settle_low1
if settle_low2 > settled
  let settled = settle_low2
end
if settle_high1 > settled
  let settled = settle_high1
end
if settle_high2 > settled
  let settled = settle_high2
end
if settle_low1 < 0 | settle_low2 < 0 | settle_high1 < 0 | settle_high2 < 0 | wl_en_read < 0
  let failures = failures + 1
end

* decoder delay, from the first address bit to move to the last predecode
* line to settle; the flow's address check takes it at its own corners
let aq0_read = -1
let aq1_read = -1
let aq2_read = -1
let aq3_read = -1
meas tran aq0_read when v(a_q0)=$&half fall=1 td=50n
meas tran aq1_read when v(a_q1)=$&half rise=1 td=50n
meas tran aq2_read when v(a_q2)=$&half fall=1 td=50n
meas tran aq3_read when v(a_q3)=$&half rise=1 td=50n
let address_moved = aq0_read
if aq1_read < address_moved
  let address_moved = aq1_read
end
if aq2_read < address_moved
  let address_moved = aq2_read
end
if aq3_read < address_moved
  let address_moved = aq3_read
end
if aq0_read < 0 | aq1_read < 0 | aq2_read < 0 | aq3_read < 0
  let failures = failures + 1
end

* enables by cycle
let we_write = -1
let we_read = -1
let we_standby = -1
let sae_write = -1
let sae_read = -1
let sae_standby = -1
let wl_standby = -1
let pre_standby = -1
meas tran we_write    max v(we_en) from=30n to=50n
meas tran we_read     max v(we_en) from=50n to=70n
meas tran we_standby  max v(we_en) from=70n to=90n
meas tran sae_write   max v(sae)   from=30n to=50n
meas tran sae_read    max v(sae)   from=50n to=70n
meas tran sae_standby max v(sae)   from=70n to=90n
meas tran wl_standby  max v(wl_en) from=70n to=90n
meas tran pre_standby max v(pre_n) from=70.5n to=90n
if we_write < 0 | we_read < 0 | we_standby < 0 | sae_write < 0 | sae_read < 0
  let failures = failures + 1
end
if sae_standby < 0 | wl_standby < 0 | pre_standby < 0
  let failures = failures + 1
end

* read window open before the detector fires, read cycle
let window_open = -1
let detector = -1
meas tran window_open when v(read_window)=$&high rise=1 td=50n
meas tran detector    when v(rbl_done)=$&half    rise=1 td=50n
if window_open < 0 | detector < 0
  let failures = failures + 1
end

* sense enable off before precharge, read cycle
let sae_off = -1
let pre_on = -1
meas tran sae_off when v(sae)=$&low   fall=1 td=50n
meas tran pre_on  when v(pre_n)=$&high fall=1 td=60n
if sae_off < 0 | pre_on < 0
  let failures = failures + 1
end

* reset 3 ns into a write
let reset_wl = -1
let wl15_low = -1
let a_q3_clear = -1
meas tran reset_wl   trig v(rst_n) val=$&half fall=1 td=90n targ v(wl_en) val=$&half fall=1 td=90n
meas tran wl15_low   when v(wl15)=$&low  fall=1 td=90n
meas tran a_q3_clear when v(a_q3)=$&high fall=1 td=90n
if reset_wl < 0 | wl15_low < 0 | a_q3_clear < 0
  let failures = failures + 1
end

let vcell_v = vs
print vcell_v
if failures > 0
  echo "sequencer_timing: $&failures groups of measures failed, no figure printed"
else
  let t_wl_en_ns = t_wl_write * 1e9
  if t_wl_read > t_wl_write
    let t_wl_en_ns = t_wl_read * 1e9
  end
  let t_wl_width_ns = width_write * 1e9
  if width_read < width_write
    let t_wl_width_ns = width_read * 1e9
  end
  let t_pre_gap_ns = gap_write * 1e9
  if gap_read < gap_write
    let t_pre_gap_ns = gap_read * 1e9
  end
  let t_pre_window_ns = window_write * 1e9
  if window_read < window_write
    let t_pre_window_ns = window_read * 1e9
  end
  let t_addr_setup_ns = (wl_en_read - settled) * 1e9
  let t_decoder_ns = (settled - address_moved) * 1e9
  let t_reset_wl_ns = reset_wl * 1e9
  let t_reset_order_ns = (a_q3_clear - wl15_low) * 1e9
  let t_window_lead_ns = (detector - window_open) * 1e9
  let t_sae_pre_ns = (pre_on - sae_off) * 1e9
  let we_on_write = 0
  if we_write > high & we_read < low & we_standby < low
    let we_on_write = 1
  end
  let sae_on_read = 0
  if sae_read > high & sae_write < low & sae_standby < low
    let sae_on_read = 1
  end
  let standby_quiet = 0
  if wl_standby < low & pre_standby < low
    let standby_quiet = 1
  end
  print t_wl_en_ns
  print t_wl_width_ns
  print t_pre_gap_ns
  print t_pre_window_ns
  print t_addr_setup_ns
  print t_decoder_ns
  print t_reset_wl_ns
  print t_reset_order_ns
  print t_window_lead_ns
  print t_sae_pre_ns
  print we_on_write
  print sae_on_read
  print standby_quiet
end
.endc

.end
