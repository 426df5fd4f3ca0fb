* ============================================================================
* row_decoder.spice  4-to-16 row decoder with replica row
* ============================================================================

.subckt row_decoder a3 a2 a1 a0 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd vss

* predecode
xlow  a1 a0 low0 low1 low2 low3 vdd vss predecoder
xhigh a3 a2 high0 high1 high2 high3 vdd vss predecoder

* word-line drivers
xrow0  low0 high0 wl_en wl0  vdd vss row_driver
xrow1  low1 high0 wl_en wl1  vdd vss row_driver
xrow2  low2 high0 wl_en wl2  vdd vss row_driver
xrow3  low3 high0 wl_en wl3  vdd vss row_driver
xrow4  low0 high1 wl_en wl4  vdd vss row_driver
xrow5  low1 high1 wl_en wl5  vdd vss row_driver
xrow6  low2 high1 wl_en wl6  vdd vss row_driver
xrow7  low3 high1 wl_en wl7  vdd vss row_driver
xrow8  low0 high2 wl_en wl8  vdd vss row_driver
xrow9  low1 high2 wl_en wl9  vdd vss row_driver
xrow10 low2 high2 wl_en wl10 vdd vss row_driver
xrow11 low3 high2 wl_en wl11 vdd vss row_driver
xrow12 low0 high3 wl_en wl12 vdd vss row_driver
xrow13 low1 high3 wl_en wl13 vdd vss row_driver
xrow14 low2 high3 wl_en wl14 vdd vss row_driver
xrow15 low3 high3 wl_en wl15 vdd vss row_driver

* replica row, always selected
xrow_replica vdd vdd wl_en rwl vdd vss row_driver

* ----------------------------------------------------------------------------
* Estimated wire
* ----------------------------------------------------------------------------
* The drawn columns carry the word lines across the array, so only the few um
* of Metal3 from each driver to the first column are estimated here, at
* 0.2 fF/um. The replica column carries the rest of rwl.

cwire_wl0   wl0   vss 1f
cwire_wl1   wl1   vss 1f
cwire_wl2   wl2   vss 1f
cwire_wl3   wl3   vss 1f
cwire_wl4   wl4   vss 1f
cwire_wl5   wl5   vss 1f
cwire_wl6   wl6   vss 1f
cwire_wl7   wl7   vss 1f
cwire_wl8   wl8   vss 1f
cwire_wl9   wl9   vss 1f
cwire_wl10  wl10  vss 1f
cwire_wl11  wl11  vss 1f
cwire_wl12  wl12  vss 1f
cwire_wl13  wl13  vss 1f
cwire_wl14  wl14  vss 1f
cwire_wl15  wl15  vss 1f
cwire_rwl   rwl   vss 1f

* predecode lines and wl_en, one decoder height each
cwire_low0  low0  vss 8f
cwire_low1  low1  vss 8f
cwire_low2  low2  vss 8f
cwire_low3  low3  vss 8f
cwire_high0 high0 vss 8f
cwire_high1 high1 vss 8f
cwire_high2 high2 vss 8f
cwire_high3 high3 vss 8f
cwire_wl_en wl_en vss 8f

.ends row_decoder
