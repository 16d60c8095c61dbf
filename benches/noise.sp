*-----------------------------------------------------------------------
* noise.sp : the integrator in each sampling network, for .noise
*-----------------------------------------------------------------------
* Included by noise.py after the cells. Each event's network is set by
* the switch levels, and the noise across the capacitor that it freezes
* is integrated over the whole band, as the switch that opens sees it.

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
vpix     pix_src   0  0.8 ac 1
xpix     vpix      pix_src   pixel n=1
iref     vdd       iref      10u
xbias    vdd vss iref ib_int ib_cmp ib_bp ib_bn ib_bc bias

*=======================================================================
* Integrator with its comparator, and a second comparator alone
*=======================================================================
xint vdd vss vcm vrefp vrefn ib_int vpix outp outn outp outn snp snn
+ cmo cmi bn1 bn1 bn2 bn2 bp1 bp1 bp2 bp2
+ nul nul_b azo azo_b upd upd_b ug ug_b ck1 ck1_b ck2 ck2_b rtp rtp_b
+ bcm bcm_b stp stp_b sbs sbs_b rxf rxf_b tsh tsh_b dis dis_b atp atp_b
+ atc atc_b abt abt_b abv abv_b bbv bbv_b shr shr_b dad dad_b dsb dsb_b
+ bcl bcl_b
+ integrator
xcmp vdd vss ib_cmp outp outn vss vss vss vss vss vss vss q comparator

iref2    vdd       iref2     10u
xbias2   vdd vss iref2 ib_x1 ib_cmp2 ib_x2 ib_x3 ib_x4 bias
vcmpp    cmpp      vcm       dc 0 ac 0.5
vcmpn    cmpn      vcm       dc 0 ac -0.5
xcmp2 vdd vss ib_cmp2 cmpp cmpn vss vss vss vss vss vss vss q2 comparator

.include switches.sp

*=======================================================================
* DC paths
*=======================================================================
* The summing nodes and CAZ hold only charge in most networks. 1 GOhm
* across each CF and from CAZ to VCM sets their operating point. These
* paths and the CMFB's level shift are the bench's, so they make no noise.
rdcp     snn       outp      1G     noisy=0
rdcn     snp       outn      1G     noisy=0
rcazp    xint.cazp vcm       1G     noisy=0
rcazn    xint.cazn vcm       1G     noisy=0

* The switched-capacitor CMFB settles with cmo - pb = outcm - VCM; this
* level shift holds it there, as in the ota bench.
ecmdc    cm_dc     vss       vol='v(xint.pb) + (v(outp) + v(outn)) / 2 - v(vcm)'
vcmtie   cmi       cmo       0
rcmdc    cm_dc     cmo       10Meg  noisy=0

.options rshunt=1e10

*=======================================================================
* Probes
*=======================================================================
* Each probe is the differential voltage that an event freezes on its
* capacitors, both halves', or the one capacitor of a CDS sample. A share
* is read on A, because the voltage across the share switch is not what
* it leaves behind.
bpa pa 0 v = v(xint.ap) - v(xint.ap_bottom) - v(xint.an) + v(xint.an_bottom)
bpb pb 0 v = v(xint.bp) - v(xint.bp_bottom) - v(xint.bn) + v(xint.bn_bottom)
bpr pr 0 v = v(xint.csr_top) - v(xint.csr_bottom)
bpc pc 0 v = v(xint.css_top) - v(xint.css_bottom)
bpf pf 0 v = v(outp) - v(snn) - v(outn) + v(snp)
bph ph 0 v = v(outp) - v(outn)
bpn pn 0 v = v(xint.cup) - v(xint.cun)
bpk pk 0 v = v(xcmp2.pre_p) - v(xcmp2.pre_n)

*=======================================================================
* Events
*=======================================================================
.control
let high = @vdd[dc]
let index = 0

foreach event a_charge b_clear share csr css cf_reset dump1 dump hold null comparator
  foreach group nul azo upd ug ck1 ck2 rtp bcm stp sbs rxf tsh dis atp atc abt abv bbv shr dad dsb bcl
    alter v{$group} dc = 0
    alter v{$group}_b dc = $&high
  end

  * closed groups and the voltage frozen
  if index = 0
    set closed = ( azo ck1 rtp bcm stp atp abt bcl bbv )
    set probe = pa
  end
  if index = 1
    set closed = ( azo ck1 rtp bcm stp atp abt bcl bbv )
    set probe = pb
  end
  if index = 2
    set closed = ( azo ck1 rtp bcm stp abv bbv shr )
    set probe = pa
  end
  if index = 3
    set closed = ( azo ck2 ug rtp rxf abv )
    set probe = pr
  end
  if index = 4
    set closed = ( azo ck2 ug stp sbs abv )
    set probe = pc
  end
  if index = 5
    set closed = ( azo ck2 ug stp sbs abv )
    set probe = pf
  end
  if index = 6
    set closed = ( azo ck2 sbs rxf tsh abv bbv dsb )
    set probe = pb
  end
  if index = 7
    set closed = ( azo ck2 rtp bcm stp abv bbv dsb )
    set probe = pb
  end
  if index = 8
    set closed = ( azo ck1 rtp bcm stp abv bbv shr )
    set probe = ph
  end
  if index = 9
    set closed = ( nul ck1 rtp bcm stp abv bbv shr )
    set probe = pn
  end
  if index = 10
    set closed = ( azo ck1 rtp bcm stp abv bbv shr )
    set probe = pk
  end
  foreach group $closed
    alter v{$group} dc = $&high
    alter v{$group}_b dc = 0
  end

  noise v($probe) vpix dec 10 1k 100G
  let sigma = onoise_total
  echo "sigma_$event = $&sigma"
  let index = index + 1
end

* preamplifier gain, to refer the comparator's noise to its input
ac lin 1 1k 1k
let preamp = mag(v(xcmp2.pre_p) - v(xcmp2.pre_n))
echo "preamp_gain = $&preamp"
.endc
