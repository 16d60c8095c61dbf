* esphal switch controls
*-----------------------------------------------------------------------
* switches.sp : DC levels of every switch group, all open
*-----------------------------------------------------------------------
* A bench closes a group by altering v<group> to vdd and v<group>_b to 0.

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
vbcr     bcr       0  0
vbcr_b   bcr_b     0  {vdd}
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
vbcs     bcs       0  0
vbcs_b   bcs_b     0  {vdd}
