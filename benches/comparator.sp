* esphal comparator offset and trim
*-----------------------------------------------------------------------
* comparator.sp : offset, trim steps, decision time and noise
*-----------------------------------------------------------------------

.param vcm=0.45 vpre=0 table=1

*=======================================================================
* Supplies and bias
*=======================================================================
* The comparator has its own supply source so that its current is read
* apart from the bias block.
vdd      vdd       0  {vdd}
vddc     vddc      0  {vdd}
vss      vss       0  0
iref     vdd       iref  10u
xbias    vdd vss iref ib_int ib_cmp ib_bp ib_bn ib_bc bias
xintd    ib_int ib_int vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u

*=======================================================================
* Integrator outputs
*=======================================================================
* The held OTA output seen from the comparator: 2 kOhm of closed-loop
* output impedance near the strobe edge, with 1 pF of CF and wiring.
* The resistors are noiseless so that .noise reads the comparator alone.
vinp     srcp      0     dc {vcm} ac 1
vinn     srcn      0     dc {vcm}
vprp     prep      srcp  pwl(0 {vpre/2} 75n {vpre/2} 76n 0)
vprn     pren      srcn  pwl(0 {-vpre/2} 75n {-vpre/2} 76n 0)
rsp      prep      inp   2k  noisy=0
rsn      pren      inn   2k  noisy=0
xcip     inp       vss   cap_cmim w=25.8u l=25.8u m=1
xcin     inn       vss   cap_cmim w=25.8u l=25.8u m=1

*=======================================================================
* Strobe and trim pins
*=======================================================================
* 8 MHz, high in phase 1, through the phase generator's strobe buffer.
* Strobes rise at 10 ns and 135 ns; the decision is read 20 ns later.
vclk     clk_src   0  pulse(0 {vdd} 10n 200p 200p 62.3n 125n)
xstrobe  strobe    clk_src vdd vss sg13g2_buf_2
vt0      t0        0  0
vt1      t1        0  0
vt2      t2        0  0
vt3      t3        0  0
vt4      t4        0  0
vt5      t5        0  0
vtable   table     0  {table}

*=======================================================================
* Comparator and its sequencer input
*=======================================================================
xcmp     vddc vss ib_cmp inp inn strobe t0 t1 t2 t3 t4 t5 q comparator
xload    q_in      q     vdd vss sg13g2_inv_1

*=======================================================================
* Measurements
*=======================================================================
.control
set noaskquit

*-- supply level -------------------------------------------------------
op
let supply = v(vdd)
let half = supply / 2
let common = v(srcp)
let whole_table = v(table)
set table_text = "$&whole_table"
set supply_text = "$&supply"
set half_text = "$&half"
set common_text = "$&common"
destroy all

*-- offset at each trim setting ----------------------------------------
* Bisection of the differential input on the first strobe, read 20 ns
* after it. A decision still open then counts as low. With table=0 only
* the fine steps around zero are found, for mismatch runs. The largest
* step is 0.1 ns because at ss_hot a step on the strobe edge otherwise
* stopped with "timestep too small" at node iref.
if $table_text gt 0.5
  compose settings values 0 1 (-1) 2 (-2) 8 15 16 17 (-16) 31 (-31)
else
  compose settings values 0 1 (-1)
end
let count = length(settings)
let offsets = vector(count)
let index = 0
while index < count
  let setting = settings[index]
  let magnitude = abs(setting)
  let bits = vector(6)
  let bits[0] = magnitude - 2 * floor(magnitude / 2)
  let bits[1] = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let bits[2] = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let bits[3] = floor(magnitude / 8) - 2 * floor(magnitude / 16)
  let bits[4] = floor(magnitude / 16)
  let bits[5] = setting gt 0
  let pins = bits * $supply_text
  alter vt0 dc = pins[0]
  alter vt1 dc = pins[1]
  alter vt2 dc = pins[2]
  alter vt3 dc = pins[3]
  alter vt4 dc = pins[4]
  alter vt5 dc = pins[5]

  let low = -0.025
  let high = 0.025
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    let plus = $common_text + middle / 2
    let minus = $common_text - middle / 2
    alter vinp dc = plus
    alter vinn dc = minus
    tran 1n 31n 0 0.1n
    meas tran qlevel find v(q) at=30n
    set qtext = "$&qlevel"
    destroy all
    if $qtext gt $half_text
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offsets[index] = -(low + high) / 2
  let index = index + 1
end

*-- offset and trim table ----------------------------------------------
let offset_mv = offsets[0] * 1e3
echo "offset_mv = $&offset_mv"
let index = 1
while index < count
  let setting = settings[index]
  let magnitude = abs(setting)
  let trim = (offsets[index] - offsets[0]) * 1e3
  set name = "$&magnitude"
  if setting gt 0
    echo "trim_p{$name}_mv = $&trim"
  else
    echo "trim_m{$name}_mv = $&trim"
  end
  let index = index + 1
end
let step_p1 = (offsets[1] - offsets[0]) * 1e3
let step_m1 = (offsets[0] - offsets[2]) * 1e3
echo "step_p1_mv = $&step_p1"
echo "step_m1_mv = $&step_m1"
if $table_text gt 0.5
  let step_p16 = (offsets[7] - offsets[6]) * 1e3
  let step_p17 = (offsets[8] - offsets[7]) * 1e3
  echo "step_p16_mv = $&step_p16"
  echo "step_p17_mv = $&step_p17"
end

*-- decision time and current at 0.1 LSB -------------------------------
* The first strobe presets the latch with 30 mV of the other sign, the
* second sees 0.1 LSB beyond the offset.
let threshold = -offsets[0]
alterparam vpre = -0.03
reset
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
let plus = $common_text + (threshold + 48.8e-6) / 2
let minus = $common_text - (threshold + 48.8e-6) / 2
alter vinp dc = plus
alter vinn dc = minus
tran 0.05n 156n
meas tran strobe_rise when v(strobe)=$half_text rise=2
meas tran q_rise when v(q)=$half_text rise=1 from=130n
meas tran idd avg i(vddc) from=30n to=155n
let decision_rise_ns = (q_rise - strobe_rise) * 1e9
let supply_ua = -idd * 1e6
set rise_text = "$&decision_rise_ns"
set current_text = "$&supply_ua"
destroy all

alterparam vpre = 0.03
reset
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
let plus = $common_text + (threshold - 48.8e-6) / 2
let minus = $common_text - (threshold - 48.8e-6) / 2
alter vinp dc = plus
alter vinn dc = minus
tran 0.05n 156n
meas tran strobe_rise when v(strobe)=$half_text rise=2
meas tran q_fall when v(q)=$half_text fall=1 from=130n
let decision_fall_ns = (q_fall - strobe_rise) * 1e9
set fall_text = "$&decision_fall_ns"
destroy all
echo "decision_rise_ns = $rise_text"
echo "decision_fall_ns = $fall_text"
echo "supply_ua = $current_text"

*-- input-referred noise -----------------------------------------------
* Continuous-time preamplifier noise at the latch inputs over the whole
* band, divided by the low-frequency gain, with the latch in reset.
alterparam vpre = 0
reset
noise v(xcmp.pre_p, xcmp.pre_n) vinp dec 20 1k 10G
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_text = "$&gain"
setplot noise2
let noise_uv = onoise_total / $gain_text * 1e6
echo "preamp_gain = $gain_text"
echo "noise_uv = $&noise_uv"
.endc

.end
