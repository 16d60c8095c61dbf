* esphal integrator OTA loop stability
*-----------------------------------------------------------------------
* ota.sp : integrator loop gains in each switch network
*-----------------------------------------------------------------------

.include $ROOT/spice/pixel.sp

*=======================================================================
* Supplies, references, bias and pixel
*=======================================================================
vdd      vdd       0  {vdd}
vss      vss       0  0
vcm      cm_src    0  0.45
vrefp    refp_src  0  0.725
vrefn    refn_src  0  0.475
rcm      cm_src    vcm       1k
rrefp    refp_src  vrefp     1k
rrefn    refn_src  vrefn     1k
vpix     pix_src   0  0.8
xpix     vpix      pix_src   pixel n=1
iref     vdd       iref      10u
xbias    vdd vss iref ib_int ib_cmp ib_bp ib_bn ib_bc bias

*=======================================================================
* Integrator and its comparator load
*=======================================================================
* The integrator's own supply runs through vsupply.
vsupply  vdd       vdd_int  0
xint vdd_int vss vcm vrefp vrefn ib_int vpix outp outn otap otan snp snn
+ cmfbo cmfbi bn1o bn1i bn2o bn2i bp1o bp1i bp2o bp2i
+ nul nul_b azo azo_b upd upd_b ug ug_b ck1 ck1_b ck2 ck2_b rtp rtp_b
+ bcm bcm_b stp stp_b sbs sbs_b rxf rxf_b tsh tsh_b dis dis_b atp atp_b
+ atc atc_b abt abt_b abv abv_b bbv bbv_b shr shr_b dad dad_b dsb dsb_b
+ bcl bcl_b bcm bcm_b
+ integrator
xcmp vdd vss ib_cmp outp outn vss vss vss vss vss vss vss q comparator

*=======================================================================
* Loop breaks
*=======================================================================
* Tian double injection: v<loop> runs from the driven side to the driving
* side and i<loop> feeds the driven side. All rest at zero AC until the
* control section turns one loop on.
vdmp     outp      otap      dc 0 ac 0
vdmn     outn      otan      dc 0 ac 0
idmp     vss       outp      dc 0 ac 0
idmn     vss       outn      dc 0 ac 0
vcmfb    cmfbi     cmfbo     dc 0 ac 0
icmfb    vss       cmfbi     dc 0 ac 0
vbn1     bn1i      bn1o      dc 0 ac 0
ibn1     vss       bn1i      dc 0 ac 0
vbn2     bn2i      bn2o      dc 0 ac 0
ibn2     vss       bn2i      dc 0 ac 0
vbp1     bp1i      bp1o      dc 0 ac 0
ibp1     vss       bp1i      dc 0 ac 0
vbp2     bp2i      bp2o      dc 0 ac 0
ibp2     vss       bp2i      dc 0 ac 0

*=======================================================================
* DC paths
*=======================================================================
* The summing nodes and CAZ only hold charge in the hold and dump
* networks. 100 MOhm across each CF and 1 GOhm from CAZ to VCM set
* their operating point, with corners far below every crossover. Across
* CF 1 GOhm against the 10 GOhm shunts left the summing nodes 60 to
* 100 mV under VCM, and the tail current, so the output common mode,
* followed them.
rdcp     snn       outp      100Meg
rdcn     snp       outn      100Meg
rcazp    xint.cazp vcm       1G
rcazn    xint.cazn vcm       1G

* The switched-capacitor CMFB settles with cmo - pc = outcm - VCM. This
* unit-gain level shift holds cmo there through 10 MOhm, which swamps the
* off-switch leakage, and its gain matches the capacitive path it parallels.
ecmdc    cm_dc     vss       vol='v(xint.pc) + (v(outp) + v(outn)) / 2 - v(vcm)'
rcmdc    cm_dc     cmfbo     10Meg

*=======================================================================
* Switch controls, set for each network by the control section
*=======================================================================
vnul     nul       0  0
vnul_b   nul_b     0  {vdd}
vazo     azo       0  0
vazo_b   azo_b     0  {vdd}
vupd     upd       0  0
vupd_b   upd_b     0  {vdd}
vug      ug        0  0
vug_b    ug_b      0  {vdd}
vck1     ck1       0  0
vck1_b   ck1_b     0  {vdd}
vck2     ck2       0  0
vck2_b   ck2_b     0  {vdd}
vrtp     rtp       0  0
vrtp_b   rtp_b     0  {vdd}
vbcm     bcm       0  0
vbcm_b   bcm_b     0  {vdd}
vstp     stp       0  0
vstp_b   stp_b     0  {vdd}
vsbs     sbs       0  0
vsbs_b   sbs_b     0  {vdd}
vrxf     rxf       0  0
vrxf_b   rxf_b     0  {vdd}
vtsh     tsh       0  0
vtsh_b   tsh_b     0  {vdd}
vdis     dis       0  0
vdis_b   dis_b     0  {vdd}
vatp     atp       0  0
vatp_b   atp_b     0  {vdd}
vatc     atc       0  0
vatc_b   atc_b     0  {vdd}
vabt     abt       0  0
vabt_b   abt_b     0  {vdd}
vabv     abv       0  0
vabv_b   abv_b     0  {vdd}
vbbv     bbv       0  0
vbbv_b   bbv_b     0  {vdd}
vshr     shr       0  0
vshr_b   shr_b     0  {vdd}
vdad     dad       0  0
vdad_b   dad_b     0  {vdd}
vdsb     dsb       0  0
vdsb_b   dsb_b     0  {vdd}
vbcl     bcl       0  0
vbcl_b   bcl_b     0  {vdd}

* 10 GOhm from every node gives the floating CDS plates of the first dump
* a path at -20 C. With 1 TOhm gmin stepping failed there and every AC run
* fell back to a transient operating point.
.options rshunt=1e10

*=======================================================================
* Loop gains
*=======================================================================
* The networks run one at a time on one instance. An operating point of
* four instances at once costs more than four of one, and every AC run
* solves it again.
.control
* Where gmin stepping fails, the transient fallback's default 10 us leaves
* the 100 MOhm summing-node paths unsettled, and the output extremes read
* a gain of the wrong operating point, so the fallback runs for 2 ms.
optran 1 1 1 1u 2m 0
save v(otap) v(otan) v(outp) v(outn) v(snp) v(snn) v(vcm) vsupply#branch
save vdmp#branch vdmn#branch
foreach loop cmfb bn1 bn2 bp1 bp2
  save v({$loop}o) v({$loop}i) v{$loop}#branch
end
let high = @vdd[dc]

let network = 0
foreach net sample dump1 dump hold

  * closed groups of this network
  foreach group nul azo upd ug ck1 ck2 rtp bcm stp sbs rxf tsh dis atp atc abt abv bbv shr dad dsb bcl
    alter v{$group} dc = 0
    alter v{$group}_b dc = $&high
  end
  * Sampling is taken in phase 1, when the CMFB capacitors are off the
  * outputs, so the lighter load gives the higher crossover.
  if network = 0
    set closed = ( azo ug ck1 stp sbs atp abt )
  end
  * first dump, cycle 2
  if network = 1
    set closed = ( azo ck2 sbs rxf tsh abv bbv dsb )
  end
  * later dumps
  if network = 2
    set closed = ( azo ck2 rtp bcm stp abv bbv dsb )
  end
  * bit-cycle hold, phase 1
  if network = 3
    set closed = ( azo ck1 rtp bcm stp abv bbv shr )
  end
  foreach group $closed
    alter v{$group} dc = $&high
    alter v{$group}_b dc = 0
  end

  * differential (sign -1) and common mode (sign 1) at the OTA outputs
  foreach sign -1 1
    if $sign < 0
      set mode = dm
      alter @vdmn[acphase] = 180
      alter @idmn[acphase] = 180
    else
      set mode = cm
      alter @vdmn[acphase] = 0
      alter @idmn[acphase] = 0
    end
    alter @vdmp[acmag] = 1
    alter @vdmn[acmag] = 1
    ac dec 20 10 10G
    let tv = -(v(otap) + $sign * v(otan)) / (v(outp) + $sign * v(outn))
    if $sign < 0
      * OTA open-loop gain, output over input under its own load
      let gain = (v(otap) - v(otan)) / (v(snn) - v(snp))
      wrdata gain_{$net}.txt gain
    end
    set voltage = $curplot
    alter @vdmp[acmag] = 0
    alter @vdmn[acmag] = 0
    alter @idmp[acmag] = 1
    alter @idmn[acmag] = 1
    ac dec 20 10 10G
    let iy = i(vdmp) + $sign * i(vdmn)
    let ti = iy / (2 - iy)
    let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
    wrdata loop_{$mode}_{$net}.txt loop
    alter @idmp[acmag] = 0
    alter @idmn[acmag] = 0
  end

  * CMFB and the four boosters, each at its own port pair
  foreach mode cmfb bn1 bn2 bp1 bp2
    alter @v{$mode}[acmag] = 1
    ac dec 20 10 10G
    let tv = -v({$mode}o) / v({$mode}i)
    set voltage = $curplot
    alter @v{$mode}[acmag] = 0
    alter @i{$mode}[acmag] = 1
    ac dec 20 10 10G
    let iy = i(v{$mode})
    let ti = iy / (1 - iy)
    let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
    wrdata loop_{$mode}_{$net}.txt loop
    alter @i{$mode}[acmag] = 0
  end

  * op: common mode and supply current
  op
  let cm_error = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  let supply = vsupply#branch * 1e6
  print cm_error supply > op_{$net}.txt

  * gain at the output extremes, otap at VCM - 0.125 V (low) and + 0.125 V
  alter @vdmn[acphase] = 180
  alter @vdmp[acmag] = 1
  alter @vdmn[acmag] = 1
  alter @vdmp[dc] = 0.125
  alter @vdmn[dc] = -0.125
  ac dec 5 10 1k
  let gain = (v(otap) - v(otan)) / (v(snn) - v(snp))
  wrdata gain_{$net}_low.txt gain
  alter @vdmp[dc] = -0.125
  alter @vdmn[dc] = 0.125
  ac dec 5 10 1k
  let gain = (v(otap) - v(otan)) / (v(snn) - v(snp))
  wrdata gain_{$net}_high.txt gain
  alter @vdmp[acmag] = 0
  alter @vdmn[acmag] = 0
  alter @vdmp[dc] = 0
  alter @vdmn[dc] = 0

  * Noise factor in the later dumps, whose noise is frozen on B. The
  * integrated contributions are rms volts at the OTA output. The save
  * list is dropped for the analysis, which refuses to run under one.
  if network = 2
    delete all
    alter @vdmp[acmag] = 1
    alter @vdmn[acmag] = 1
    alter @vdmn[acphase] = 180
    noise v(otap, otan) vdmp dec 20 1e6 50e6 1
    print all > noise_{$net}.txt
    alter @vdmp[acmag] = 0
    alter @vdmn[acmag] = 0
    save v(otap) v(otan) v(outp) v(outn) v(snp) v(snn) v(vcm) vsupply#branch
    save vdmp#branch vdmn#branch
    foreach loop cmfb bn1 bn2 bp1 bp2
      save v({$loop}o) v({$loop}i) v{$loop}#branch
    end
  end

  let network = network + 1
end
.endc

.end
