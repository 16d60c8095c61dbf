*-----------------------------------------------------------------------
* integrator_networks.sp : loop breaks, DC paths and switch controls
*-----------------------------------------------------------------------
* Included by the ota bench and by the drawn integrator's gain bench, after
* their integrator instance.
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

