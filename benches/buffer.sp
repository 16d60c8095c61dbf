* esphal reference buffer stability
*-----------------------------------------------------------------------
* buffer.sp : reference buffer loop gain under column load
*-----------------------------------------------------------------------

.include $ROOT/spice/pixel.sp

*=======================================================================
* Bias, three buffers and the reference bus
*=======================================================================
* One copy per case, so that each loop is excited alone and the other
* buffers stay closed as the load that they present.
.subckt references vdd vss refp_in refn_in cm_in vrefp vrefn vcm
iref   vdd   iref  10u
xbias  vdd   vss   iref ib_int ib_cmp ib_bp ib_bn ib_bc bias
xbufp  vdd   vss   ib_bp refp_in vrefp reference_buffer
xbufn  vdd   vss   ib_bn refn_in vrefn reference_buffer
xbufc  vdd   vss   ib_bc cm_in   vcm   reference_buffer

* input diodes of the integrator and the comparator
xintd  ib_int ib_int vss vss sg13_lv_nmos w=1u   l=1u  ng=1 m=1 as=3.4e-13  ad=3.4e-13  ps=2.68u pd=2.68u
xcmpd  ib_cmp ib_cmp vss vss sg13_lv_nmos w=3.2u l=16u ng=1 m=1 as=1.088e-12 ad=1.088e-12 ps=7.08u pd=7.08u

* bus wiring, 11.2 mm at the drawn 350 um pitch
xwp    vrefp vss cparasitic C=2.4p
xwn    vrefn vss cparasitic C=2.4p
xwc    vcm   vss cparasitic C=2.4p
.ends references

*=======================================================================
* Column loads
*=======================================================================
* The A pairs of 32 columns while they charge: A+ from VREFP (top) to
* VREFN (bottom), A- the other way round, 48 pF each with its switches.
.subckt a_charge vdd vss vrefp vrefn
xap    ap_top ap_bot cap_cmim w=178.9u l=178.9u m=1
xan    an_top an_bot cap_cmim w=178.9u l=178.9u m=1
xsp1n  ap_top vdd vrefp vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
xsp1p  ap_top vss vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
xsp3n  ap_bot vdd vrefn vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
xsp3p  ap_bot vss vrefn vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
xsn1n  an_top vdd vrefn vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
xsn1p  an_top vss vrefn vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
xsn3n  an_bot vdd vrefp vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
xsn3p  an_bot vss vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1 as=6.1p ad=5.5p ps=42.3u pd=37.7u
.ends a_charge

* The CDS capacitors of 32 columns tracking the dark row, 96 pF between
* VCM and the pixel lines.
.subckt cds_track vdd vss vcm vpix
xcds   cds_top cds_bot cap_cmim w=253u l=253u m=1
xst1n  cds_top vdd vpix vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 as=11.6p ad=10.8p ps=80u pd=75.4u
xst1p  cds_top vss vpix vdd sg13_lv_pmos w=64u l=0.13u ng=32 m=1 as=11.6p ad=10.8p ps=80u pd=75.4u
xst3n  cds_bot vdd vcm  vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 as=11.6p ad=10.8p ps=80u pd=75.4u
xst3p  cds_bot vss vcm  vdd sg13_lv_pmos w=64u l=0.13u ng=32 m=1 as=11.6p ad=10.8p ps=80u pd=75.4u
.ends cds_track

*=======================================================================
* Supplies and references
*=======================================================================
vdd    vdd  0 {vdd}
vss    vss  0 0
vpix   pix_src 0 0.80

* AC on exactly one buffer input in each copy
vp_cp  p_cp 0 0.725 ac 1
vn_cp  n_cp 0 0.475
vc_cp  c_cp 0 0.45
vp_cn  p_cn 0 0.725
vn_cn  n_cn 0 0.475 ac 1
vc_cn  c_cn 0 0.45
vp_up  p_up 0 0.725 ac 1
vn_up  n_up 0 0.475
vc_up  c_up 0 0.45
vp_un  p_un 0 0.725
vn_un  n_un 0 0.475 ac 1
vc_un  c_un 0 0.45
vp_cl  p_cl 0 0.725
vn_cl  n_cl 0 0.475
vc_cl  c_cl 0 0.45 ac 1
vp_ch  p_ch 0 0.725
vn_ch  n_ch 0 0.475
vc_ch  c_ch 0 0.45 ac 1

rp_cp  p_cp inp_cp 1k
rn_cp  n_cp inn_cp 1k
rc_cp  c_cp inc_cp 1k
rp_cn  p_cn inp_cn 1k
rn_cn  n_cn inn_cn 1k
rc_cn  c_cn inc_cn 1k
rp_up  p_up inp_up 1k
rn_up  n_up inn_up 1k
rc_up  c_up inc_up 1k
rp_un  p_un inp_un 1k
rn_un  n_un inn_un 1k
rc_un  c_un inc_un 1k
rp_cl  p_cl inp_cl 1k
rn_cl  n_cl inn_cl 1k
rc_cl  c_cl inc_cl 1k
rp_ch  p_ch inp_ch 1k
rn_ch  n_ch inn_ch 1k
rc_ch  c_ch inc_ch 1k

*=======================================================================
* Cases
*=======================================================================
* VREFP and VREFN with the A pairs charging
xrcp   vdd vss inp_cp inn_cp inc_cp vrefp_cp vrefn_cp vcm_cp references
xacp   vdd vss vrefp_cp vrefn_cp a_charge
xrcn   vdd vss inp_cn inn_cn inc_cn vrefp_cn vrefn_cn vcm_cn references
xacn   vdd vss vrefp_cn vrefn_cn a_charge

* VREFP and VREFN on the bus alone
xrup   vdd vss inp_up inn_up inc_up vrefp_up vrefn_up vcm_up references
xrun   vdd vss inp_un inn_un inc_un vrefp_un vrefn_un vcm_un references

* VCM on the bus alone, and with the CDS capacitors tracking
xrcl   vdd vss inp_cl inn_cl inc_cl vrefp_cl vrefn_cl vcm_cl references
xrch   vdd vss inp_ch inn_ch inc_ch vrefp_ch vrefn_ch vcm_ch references
xcds   vdd vss vcm_ch vpix_ch cds_track
xpix   vpix_ch pix_src pixel n=32

*=======================================================================
* Run
*=======================================================================
* The feedback of each buffer closes on its own output pin inside the
* cell, so no wire outside the cell carries the loop. The loop gain is
* taken from the closed-loop response H as T = H / (1 - H).
.control
save v(inp_cp) v(vrefp_cp) v(inn_cn) v(vrefn_cn) v(inp_up) v(vrefp_up)
+ v(inn_un) v(vrefn_un) v(inc_cl) v(vcm_cl) v(inc_ch) v(vcm_ch)
ac dec 40 10 2g
set wr_singlescale
set wr_vecnames
wrdata buffer.txt v(inp_cp) v(vrefp_cp) v(inn_cn) v(vrefn_cn) v(inp_up)
+ v(vrefp_up) v(inn_un) v(vrefn_un) v(inc_cl) v(vcm_cl) v(inc_ch) v(vcm_ch)
.endc

.end
