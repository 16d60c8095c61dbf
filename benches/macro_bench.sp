* esphal macro bench
*-----------------------------------------------------------------------
* macro_bench.sp : supplies, clock and pixels around the macro
*-----------------------------------------------------------------------
* Parameters: vin (VRST - VSIG), mode (1 for trim mode), trim pins t0 to t5
* and the reference inputs vrefp and vrefn.
* vin and the trim pins are DC sources, so a steered run can alter them
* between conversions. The reset lasts reset_cycles clock cycles, and cycle c
* of conversion n starts at (reset_cycles - 0.5 + 12 n + c) 125 ns.
* The null loop is closed through the whole reset of 2 us, which holds
* about eight of its time constants at ss_hot after the supply ramp. The
* output common mode settles from the ramp in the same time, and the null
* voltage follows it.

.param vin=0 mode=0 t0=0 t1=0 t2=0 t3=0 t4=0 t5=0 reset_cycles=16
.param vrefp=0.725 vrefn=0.475
.param first_cycle={(reset_cycles - 0.5) * 125n}

*-- supplies, references and bias --------------------------------------
* Every run starts from a supply ramp: the switched-capacitor nodes have no
* DC path, so there is no operating point to solve at full supply. The
* level is a DC source of its own, so a steered run can move the supply.
vlevel   level     0  dc {vdd}
vramp    ramp      0  pwl(0 0 200n 1)
bvdd     vdd       0  v = v(level) * v(ramp)
vss      vss       0  0
bbench   vbench    0  v = v(level) * v(ramp)
iref     vbench    ibias     10u
vrefp    refp_src  0  pwl(0 0 200n {vrefp})
vrefn    refn_src  0  pwl(0 0 200n {vrefn})
vcm      cm_src    0  pwl(0 0 200n 0.45)
rrefp    refp_src  vrefp_in  1k
rrefn    refn_src  vrefn_in  1k
rcm      cm_src    vcm_in    1k
* each reference input carries a pad's 1 pF
cpadp    vrefp_in  0         1p
cpadn    vrefn_in  0         1p
cpadc    vcm_in    0         1p

*-- clock, reset and mode -----------------------------------------------
* One digital oscillator makes CLK (rising at 62.5 ns + k 125 ns, through
* 50 Ohm) and the sequencer's digital copies of it.
vosc     osc       0  0
aclock   osc       clk_d     clock
asample  osc       sample_d  sample
aclkout  [clk_d]   [clk_src] clock_driver
rclk     clk_src   clk       50
cpadk    clk       0         1p
.model clock  d_osc(cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model sample d_osc(cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=302.4
+ rise_delay=1e-12 fall_delay=1e-12)
.model clock_driver dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
vrst     rst_src   0  pwl(0 0 {first_cycle + 12.5n} 0 {first_cycle + 14.5n} {vdd})
rrst     rst_src   rst_n     50
vmode    trim_mode 0  {mode * vdd}
vpd      pd        0  0
vt0      t0        0  dc {t0 * vdd}
vt1      t1        0  dc {t1 * vdd}
vt2      t2        0  dc {t2 * vdd}
vt3      t3        0  dc {t3 * vdd}
vt4      t4        0  dc {t4 * vdd}
vt5      t5        0  dc {t5 * vdd}

*-- pixel lines ---------------------------------------------------------
* VRST from cycle 4 of one conversion to cycle 0 of the next, VSIG in
* cycles 1 to 3. The other 31 columns see a dark row, then a bright one.
vshape   shape     0  pulse(0 1 {first_cycle + 125n} 2n 2n 373n 1.5u)
vbright  bright    0  pulse(0 1 {first_cycle + 1.5u - 100n} 1n 1n 1.499u 3u)
vvin     vin       0  dc {vin}
bpix     pix_src   0  v = 0.8 - v(vin) * v(shape)
brow     row_src   0  v = 0.8 - 0.5 * v(bright) * v(shape)
xpix     vpix      pix_src   pixel n=1
xrow     vpix_row  row_src   pixel n=31

*-- the macro -----------------------------------------------------------
xdut vdd vss ibias vrefp_in vrefn_in vcm_in clk clk_d sample_d rst_n trim_mode pd vpix
+ vpix_row t0 t1 t2 t3 t4 t5 code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 valid macro
bcode    code      0  v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
+ + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8)
+ + 512*v(code9)) / {vdd}

* KLU solves the macro's matrix about 15 % faster in a transient, and moved
* a residue by 5 uV at tt; the .noise benches keep the default solver.
* reltol 1e-3 halves the CPU time of a column transient. In the tolerance
* study against 1e-4 the halving ratios moved by 0.006 % or less at tt and
* the summing-node errors by 0.5 uV (design failures, entry 31).
.options method=gear reltol=1e-3 rshunt=1e12 xtrtol=7 klu
