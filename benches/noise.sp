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
* Integrator with its comparator, and a second comparator for the gain
*=======================================================================
xint vdd vss vcm vrefp vrefn ib_int vpix outp outn outp outn snp snn
+ cmo cmi bn1 bn1 bn2 bn2 bp1 bp1 bp2 bp2
+ nul nul_b azo azo_b upd upd_b ug ug_b ck1 ck1_b ck2 ck2_b rtp rtp_b
+ bcr bcr_b stp stp_b sbs sbs_b rxf rxf_b tsh tsh_b dis dis_b atp atp_b
+ atc atc_b abt abt_b abv abv_b bbv bbv_b shr shr_b dad dad_b dsb dsb_b
+ bcl bcl_b bcs bcs_b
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
* The summing nodes and CAZ hold only charge in most networks. 100 MOhm
* across each CF and 1 GOhm from CAZ to VCM set their operating point, as
* in the ota bench. These paths and the CMFB's level shift are the
* bench's, so they make no noise.
rdcp     snn       outp      100Meg noisy=0
rdcn     snp       outn      100Meg noisy=0
rcazp    xint.cazp vcm       1G     noisy=0
rcazn    xint.cazn vcm       1G     noisy=0

* The switched-capacitor CMFB settles with cmo - pc = outcm - VCM; this
* level shift holds it there, as in the ota bench.
ecmdc    cm_dc     vss       vol='v(xint.pc) + (v(outp) + v(outn)) / 2 - v(vcm)'
vcmtie   cmi       cmo       0
rcmdc    cm_dc     cmo       10Meg  noisy=0

.options rshunt=1e10

*=======================================================================
* Probes
*=======================================================================
* Each probe is the differential voltage that an event freezes on its
* capacitors, both halves'. A share is read on A, because the voltage
* across the share switch is not what it leaves behind. A CDS sample is
* split: the pixel line against the summing nodes' common mode is common
* to VRST and VSIG and is read as a spectrum, and each summing node's own
* half of the differential is read on its own. The held output is read
* where the latch sees it, at the preamplifier's outputs, so the OTA's
* noise comes band-limited by the preamplifier, with the preamplifier's
* own noise in it.
bpa pa 0 v = v(xint.ap) - v(xint.ap_bottom) - v(xint.an) + v(xint.an_bottom)
bpb pb 0 v = v(xint.bp) - v(xint.bp_bottom) - v(xint.bn) + v(xint.bn_bottom)
bpl pl 0 v = v(vpix) - (v(snp) + v(snn)) / 2
bpr pr 0 v = v(snn) - (v(snp) + v(snn)) / 2
bpc pc 0 v = v(snp) - (v(snp) + v(snn)) / 2
bpf pf 0 v = v(outp) - v(snn) - v(outn) + v(snp)
bph ph 0 v = v(xcmp.pre_p) - v(xcmp.pre_n)
bpn pn 0 v = v(xint.cup) - v(xint.cun)

*=======================================================================
* Events
*=======================================================================
.control
let high = @vdd[dc]

* line against common mode, in the VRST sampling network
foreach group azo ck2 ug rtp rxf bcs abv
  alter v{$group} dc = $&high
  alter v{$group}_b dc = 0
end
noise v(pl) vpix dec 20 1k 100G
setplot noise1
wrdata cds_spectrum.txt onoise_spectrum
setplot const

let index = 0

foreach event a_charge b_clear share csr css cf_reset dump1 dump hold null
  foreach group nul azo upd ug ck1 ck2 rtp bcr bcs stp sbs rxf tsh dis atp atc abt abv bbv shr dad dsb bcl
    alter v{$group} dc = 0
    alter v{$group}_b dc = $&high
  end

  * closed groups and the voltage frozen
  if index = 0
    set closed = ( azo ck1 rtp bcr bcs stp atp abt bcl bbv )
    set probe = pa
  end
  if index = 1
    set closed = ( azo ck1 rtp bcr bcs stp atp abt bcl bbv )
    set probe = pb
  end
  if index = 2
    set closed = ( azo ck1 rtp bcr bcs stp abv bbv shr )
    set probe = pa
  end
  if index = 3
    set closed = ( azo ck2 ug rtp rxf bcs abv )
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
    set closed = ( azo ck2 rtp bcr bcs stp abv bbv dsb )
    set probe = pb
  end
  if index = 8
    set closed = ( azo ck1 rtp bcr bcs stp abv bbv shr )
    set probe = ph
  end
  if index = 9
    set closed = ( nul ck1 rtp bcr bcs stp abv bbv shr )
    set probe = pn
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

* preamplifier gain, to refer the held output's noise to the comparator's input
ac lin 1 1k 1k
let preamp = mag(v(xcmp2.pre_p) - v(xcmp2.pre_n))
echo "preamp_gain = $&preamp"
.endc
