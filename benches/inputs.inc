* =============================================================================
* inputs.inc  Supplies and input buffers of a macro bench
* =============================================================================

* supplies: macro alone on vdd and vdda, bench cells on vdd_tb
vvdd    vdd    0 {vdd}
vvdda   vdda   0 {vdda}
vvdd_tb vdd_tb 0 {vdd}

* input buffers, 100 ps source edges
xbclk clk   clk_src   vdd_tb 0 sg13g2_buf_4
xbrst rst_n rst_n_src vdd_tb 0 sg13g2_buf_1
xben  en    en_src    vdd_tb 0 sg13g2_buf_1
xbwe  we    we_src    vdd_tb 0 sg13g2_buf_1
xba0  a0    a0_src    vdd_tb 0 sg13g2_buf_1
xba1  a1    a1_src    vdd_tb 0 sg13g2_buf_1
xba2  a2    a2_src    vdd_tb 0 sg13g2_buf_1
xba3  a3    a3_src    vdd_tb 0 sg13g2_buf_1
xbd0  d0    d0_src    vdd_tb 0 sg13g2_buf_1
xbd1  d1    d1_src    vdd_tb 0 sg13g2_buf_1
xbd2  d2    d2_src    vdd_tb 0 sg13g2_buf_1
xbd3  d3    d3_src    vdd_tb 0 sg13g2_buf_1
xbd4  d4    d4_src    vdd_tb 0 sg13g2_buf_1
xbd5  d5    d5_src    vdd_tb 0 sg13g2_buf_1
xbd6  d6    d6_src    vdd_tb 0 sg13g2_buf_1
xbd7  d7    d7_src    vdd_tb 0 sg13g2_buf_1
xbd8  d8    d8_src    vdd_tb 0 sg13g2_buf_1
xbd9  d9    d9_src    vdd_tb 0 sg13g2_buf_1
xbd10 d10   d10_src   vdd_tb 0 sg13g2_buf_1
xbd11 d11   d11_src   vdd_tb 0 sg13g2_buf_1
xbd12 d12   d12_src   vdd_tb 0 sg13g2_buf_1
xbd13 d13   d13_src   vdd_tb 0 sg13g2_buf_1
xbd14 d14   d14_src   vdd_tb 0 sg13g2_buf_1
xbd15 d15   d15_src   vdd_tb 0 sg13g2_buf_1
