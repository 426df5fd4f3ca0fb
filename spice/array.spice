* ============================================================================
* array.spice  Core of sixteen columns with the replica column
* ============================================================================

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl pre_n we_en sae read_window rbl_done rbl
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7 outb8 outb9 outb10 outb11 outb12 outb13 outb14 outb15
+ vdd vdda vss

* columns, bit 0 next to the row decoder
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d0 sae out0 outb0 bl0 blb0 vdd vdda vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d1 sae out1 outb1 bl1 blb1 vdd vdda vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d2 sae out2 outb2 bl2 blb2 vdd vdda vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d3 sae out3 outb3 bl3 blb3 vdd vdda vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d4 sae out4 outb4 bl4 blb4 vdd vdda vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d5 sae out5 outb5 bl5 blb5 vdd vdda vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d6 sae out6 outb6 bl6 blb6 vdd vdda vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d7 sae out7 outb7 bl7 blb7 vdd vdda vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d8 sae out8 outb8 bl8 blb8 vdd vdda vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d9 sae out9 outb9 bl9 blb9 vdd vdda vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d10 sae out10 outb10 bl10 blb10 vdd vdda vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d11 sae out11 outb11 bl11 blb11 vdd vdda vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d12 sae out12 outb12 bl12 blb12 vdd vdda vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d13 sae out13 outb13 bl13 blb13 vdd vdda vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d14 sae out14 outb14 bl14 blb14 vdd vdda vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we_en d15 sae out15 outb15 bl15 blb15 vdd vdda vss column

* replica column at the far end of the word lines
xreplica rwl pre_n read_window rbl_done rbl sae vdd vdda vss replica_column
.ends array
