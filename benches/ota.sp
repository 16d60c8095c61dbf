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

.include $ROOT/benches/integrator_networks.sp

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
