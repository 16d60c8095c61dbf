* esphal drawn integrator DC gain
*-----------------------------------------------------------------------
* integrator_gain.sp : OTA gain of the integrator alone, each network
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
* A 10 uA source stands in for the bias block's integrator output.
iref     vdd       ib_int    10u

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
* The comparator's input pair puts about 0.29 pF on each output.
xcinp    outp      vss       cap_cmim w=13.9u l=13.9u m=1
xcinn    outn      vss       cap_cmim w=13.9u l=13.9u m=1

.include $ROOT/benches/integrator_networks.sp

*=======================================================================
* DC gain in each network
*=======================================================================
* The networks and their closed switch groups are those of the ota bench.
* The gain is read at 10 Hz, at rest and with the outputs at VCM -/+
* 0.125 V, and the worst of all twelve readings is printed.
.control
* The extracted netlist's operating point often needs ngspice's transient
* fallback, whose default 10 us leaves the 150 us summing-node paths far
* from settled, so the fallback runs for 2 ms.
optran 1 1 1 1u 2m 0
save v(otap) v(otan) v(snp) v(snn)
let high = @vdd[dc]
let worst = 1000

let network = 0
foreach net sample dump1 dump hold

  * closed groups of this network
  foreach group nul azo upd ug ck1 ck2 rtp bcm stp sbs rxf tsh dis atp atc abt abv bbv shr dad dsb bcl
    alter v{$group} dc = 0
    alter v{$group}_b dc = $&high
  end
  if network = 0
    set closed = ( azo ug ck1 stp sbs atp abt )
  end
  if network = 1
    set closed = ( azo ck2 sbs rxf tsh abv bbv dsb )
  end
  if network = 2
    set closed = ( azo ck2 rtp bcm stp abv bbv dsb )
  end
  if network = 3
    set closed = ( azo ck1 rtp bcm stp abv bbv shr )
  end
  foreach group $closed
    alter v{$group} dc = $&high
    alter v{$group}_b dc = 0
  end

  * differential drive at the output breaks: rest, low and high extremes
  alter @vdmn[acphase] = 180
  alter @vdmp[acmag] = 1
  alter @vdmn[acmag] = 1
  let index = 0
  foreach offset 0 0.125 -0.125
    let vp = $offset
    let vn = -vp
    alter @vdmp[dc] = $&vp
    alter @vdmn[dc] = $&vn
    ac dec 5 10 100
    let gain = db((v(otap) - v(otan)) / (v(snn) - v(snp)))
    let reading = real(gain[0])
    if index = 0
      echo "gain_{$net}_rest_db = $&reading"
    end
    if index = 1
      echo "gain_{$net}_low_db = $&reading"
    end
    if index = 2
      echo "gain_{$net}_high_db = $&reading"
    end
    let index = index + 1
    if reading < worst
      let worst = reading
    end
  end
  alter @vdmp[acmag] = 0
  alter @vdmn[acmag] = 0
  alter @vdmp[dc] = 0
  alter @vdmn[dc] = 0

  let network = network + 1
end

let dc_gain_db = worst
print dc_gain_db
.endc

.end
