* esphal start-up
*-----------------------------------------------------------------------
* startup.sp : macro power-up, bias, references and integrator
*-----------------------------------------------------------------------

.include $ROOT/spice/pixel.sp
.include $ROOT/spice/macro.sp
.include $ROOT/spice/column.sp

*=======================================================================
* Supplies, references and bias
*=======================================================================
* The references and the pixel lines ramp with the supply. The clock
* runs at full swing from the start, so the logic sees it at power-up.
vdd      vdd       0  pwl(0 0 1u {vdd})
vss      vss       0  0
vbench   vbench    0  pwl(0 0 1u {vdd})
iref     vbench    ibias     10u
vrefp    refp_src  0  pwl(0 0 1u 0.725)
vrefn    refn_src  0  pwl(0 0 1u 0.475)
vcm      cm_src    0  pwl(0 0 1u 0.45)
rrefp    refp_src  vrefp_in  1k
rrefn    refn_src  vrefn_in  1k
rcm      cm_src    vcm_in    1k
* each reference input carries a pad's 1 pF
cpadp    vrefp_in  0         1p
cpadn    vrefn_in  0         1p
cpadc    vcm_in    0         1p

*=======================================================================
* Clock, reset and mode
*=======================================================================
* One digital oscillator makes CLK (rising at 62.5 ns + k 125 ns, through
* 50 Ohm) and the sequencer's digital copies of it.
vosc     osc       0  0
aclock   osc       clk_d     clock
asample  osc       sample_d  sample
aclkout  [clk_d]   [clk_src] clock_driver
rclk     clk_src   clk       50
.model clock  d_osc(cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model sample d_osc(cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=302.4
+ rise_delay=1e-12 fall_delay=1e-12)
.model clock_driver dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

vrst     rst_src   0  pwl(0 0 2u 0 2.002u {vdd})
rrst     rst_src   rst_n     50
vmode    trim_mode 0  0
vpd      pd        0  0
vt0      t0        0  0
vt1      t1        0  0
vt2      t2        0  0
vt3      t3        0  0
vt4      t4        0  0
vt5      t5        0  0

*=======================================================================
* Pixel lines
*=======================================================================
* A dark row: every pixel holds VRST once the supply is up.
vpix     pix_src   0  pwl(0 0 1u 0.80)
xpix     vpix      pix_src   pixel n=1
xrow     vpix_row  pix_src   pixel n=31

*=======================================================================
* Macro
*=======================================================================
xdut vdd vss ibias vrefp_in vrefn_in vcm_in clk clk_d sample_d rst_n trim_mode pd vpix
+ vpix_row t0 t1 t2 t3 t4 t5 code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 valid macro

*=======================================================================
* Run
*=======================================================================
* reltol 1e-3: without the 1 pF of pad capacitance on each reference
* input, the tt run stopped there on too small a timestep at vrefp_in,
* which 1 kOhm fed with almost nothing on it.
.options method=gear reltol=1e-3 rshunt=1e12 xtrtol=7 klu

.control
save v(vdd) v(xdut.ib_int) v(xdut.vrefp) v(xdut.vrefn) v(xdut.vcm)
+ v(xdut.xcol.outp) v(xdut.xcol.outn)
tran 1n 6u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(xdut.ib_int) v(xdut.vrefp) v(xdut.vrefn)
+ v(xdut.vcm) v(xdut.xcol.outp) v(xdut.xcol.outn)
.endc

.end
