* Forbit row decoder, every address with one word-line pulse a cycle

* ============================================================================
* decoder.sp  Row decoder selection and word-line delay
* ============================================================================

.include $ROOT/spice/row_decoder.spice

.param period = 20n
.csparam vsup    = {vdd}
.csparam tperiod = {period}

vvdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The address counts up by one each cycle. It moves 0.45 ns into the cycle and
* wl_en rises at 0.85 ns, about the spacing that the sequencer gives at tt.

va0 a0_src 0 pulse(0 {vdd} {0.45n + period}   100p 100p {period - 100p}   {2 * period})
va1 a1_src 0 pulse(0 {vdd} {0.45n + 2*period} 100p 100p {2*period - 100p} {4 * period})
va2 a2_src 0 pulse(0 {vdd} {0.45n + 4*period} 100p 100p {4*period - 100p} {8 * period})
va3 a3_src 0 pulse(0 {vdd} {0.45n + 8*period} 100p 100p {8*period - 100p} {16 * period})
vwl_en wl_en_src 0 pulse(0 {vdd} 0.85n 100p 100p {period/2 - 100p} {period})

xba0    a0    a0_src    vdd 0 sg13g2_buf_1
xba1    a1    a1_src    vdd 0 sg13g2_buf_1
xba2    a2    a2_src    vdd 0 sg13g2_buf_1
xba3    a3    a3_src    vdd 0 sg13g2_buf_1
xbwl_en wl_en wl_en_src vdd 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Decoder and array load
* ----------------------------------------------------------------------------

xdec a3 a2 a1 a0 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd 0 row_decoder

* bitlines held at the precharge level
.subckt row_load wl vdd vss
xcell0  vdd vdd wl vdd vss bitcell
xcell1  vdd vdd wl vdd vss bitcell
xcell2  vdd vdd wl vdd vss bitcell
xcell3  vdd vdd wl vdd vss bitcell
xcell4  vdd vdd wl vdd vss bitcell
xcell5  vdd vdd wl vdd vss bitcell
xcell6  vdd vdd wl vdd vss bitcell
xcell7  vdd vdd wl vdd vss bitcell
xcell8  vdd vdd wl vdd vss bitcell
xcell9  vdd vdd wl vdd vss bitcell
xcell10 vdd vdd wl vdd vss bitcell
xcell11 vdd vdd wl vdd vss bitcell
xcell12 vdd vdd wl vdd vss bitcell
xcell13 vdd vdd wl vdd vss bitcell
xcell14 vdd vdd wl vdd vss bitcell
xcell15 vdd vdd wl vdd vss bitcell
* word-line wiring of 16 drawn columns, 1.5 fF each as extracted
cwire   wl  vss 24f
.ends row_load

xload0  wl0  vdd 0 row_load
xload1  wl1  vdd 0 row_load
xload2  wl2  vdd 0 row_load
xload3  wl3  vdd 0 row_load
xload4  wl4  vdd 0 row_load
xload5  wl5  vdd 0 row_load
xload6  wl6  vdd 0 row_load
xload7  wl7  vdd 0 row_load
xload8  wl8  vdd 0 row_load
xload9  wl9  vdd 0 row_load
xload10 wl10 vdd 0 row_load
xload11 wl11 vdd 0 row_load
xload12 wl12 vdd 0 row_load
xload13 wl13 vdd 0 row_load
xload14 wl14 vdd 0 row_load
xload15 wl15 vdd 0 row_load

* replica row: twelve cells with the bitcell's access devices, and the wire
* of 16 columns
xreplica0  vdd vdd rwl vdd 0 bitcell
xreplica1  vdd vdd rwl vdd 0 bitcell
xreplica2  vdd vdd rwl vdd 0 bitcell
xreplica3  vdd vdd rwl vdd 0 bitcell
xreplica4  vdd vdd rwl vdd 0 bitcell
xreplica5  vdd vdd rwl vdd 0 bitcell
xreplica6  vdd vdd rwl vdd 0 bitcell
xreplica7  vdd vdd rwl vdd 0 bitcell
xreplica8  vdd vdd rwl vdd 0 bitcell
xreplica9  vdd vdd rwl vdd 0 bitcell
xreplica10 vdd vdd rwl vdd 0 bitcell
xreplica11 vdd vdd rwl vdd 0 bitcell
cwire_replica rwl 0 26f

* the macro testbenches' tolerances, as only the decode count is judged here
.options klu reltol=1e-3 noopiter vntol=1e-5 abstol=1e-11

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(wl_en) v(rwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
let stop = 16 * $&tperiod
tran 1n $&stop

let vs = $&vsup
let high = 0.9 * vs
let low = 0.1 * vs
let half = 0.5 * vs
let errors = 0
let failures = 0
let twl = 0
let cycle = 0

* selection, cycle by cycle
foreach selected 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = cycle * $&tperiod
  let finish = start + $&tperiod
  let wrong = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let peak = -1
    meas tran peak max v(wl$row) from=$&start to=$&finish
    if peak < 0
      let failures = failures + 1
    end
    if $row = $selected
      if peak < high
        let wrong = 1
      end
    else
      if peak > low
        let wrong = 1
      end
    end
  end
  let errors = errors + wrong

* word-line delay
  let delay = -1
  let edge = cycle + 1
  meas tran delay trig v(wl_en) val=$&half rise=$&edge targ v(wl$selected) val=$&high rise=1 td=$&start
  if delay < 0
    let failures = failures + 1
  else
    if delay > twl
      let twl = delay
    end
  end
  let cycle = cycle + 1
end

* replica row, first cycle
let trwl = -1
meas tran trwl trig v(wl_en) val=$&half rise=1 targ v(rwl) val=$&high rise=1

let vcell_v = vs
print vcell_v
if failures > 0
  echo "decoder: $&failures measures failed, no figure printed"
else
  let decode_errors = errors
  let twl_ns = twl * 1e9
  print decode_errors
  print twl_ns
  if trwl > 0
    let trwl_ns = trwl * 1e9
    print trwl_ns
  end
end
.endc

.end
