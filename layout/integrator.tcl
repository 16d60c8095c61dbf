# ---------------------------------------------------------------------------
# integrator.tcl : Magic layout of the column integrator
# ---------------------------------------------------------------------------
# Every device comes from the kit's generators. Each pin rises to a Metal4
# track of its row (drains and sources on Metal3, gates and rings on Metal2,
# capacitor plates on Metal3), and each track runs to the net's Metal5
# column in the central spine. The p half sits left of the spine and the n
# half mirrors it.

set root [file normalize [file join [file dirname [info script]] ..]]
set out  $root/build/layout
file mkdir $out
cd $out

# ---------------------------------------------------------------------------
# Transistors: finger width, length, fingers, drain, gate, source, bulk
# ---------------------------------------------------------------------------
# Large devices are split into parts for the common centroid; the parts are
# parallel, so LVS merges them back.

set mos {
    mb0     n  1      1     1  ibias      ibias      vss        vss
    mb1     n  1      1     1  pb         ibias      vss        vss
    mb2     p  4      0.5   2  pb         pb         vdd        vdd
    mb3     p  4      0.5   2  nb         pb         vdd        vdd
    mb4     n  5      1     2  nb         nb         vss        vss
    mr1     n  3      1     1  vdd        ibias      refn       vss
    mr2     n  5      1     1  refn       nb         vss        vss
    mt.a    p  8      0.5   7  tail       pb         vdd        vdd
    mt.b    p  8      0.5   7  tail       pb         vdd        vdd
    mb5     n  1      1     1  pc         ibias      vss        vss
    mpc.a   p  15     1     2  pc         pc         vdd        vdd
    mpc.b   p  15     1     2  pc         pc         vdd        vdd
    m1.a    p  12     0.3   4  xp         snn        tail       tail
    m1.b    p  12     0.3   4  xp         snn        tail       tail
    m1.c    p  12     0.3   4  xp         snn        tail       tail
    m1.d    p  12     0.3   4  xp         snn        tail       tail
    m2.a    p  12     0.3   4  xn         snp        tail       tail
    m2.b    p  12     0.3   4  xn         snp        tail       tail
    m2.c    p  12     0.3   4  xn         snp        tail       tail
    m2.d    p  12     0.3   4  xn         snp        tail       tail
    m3.a    n  9.125  1     2  xp         nb         vss        vss
    m3.b    n  9.125  1     2  xp         nb         vss        vss
    m3.c    n  9.125  1     2  xp         nb         vss        vss
    m3.d    n  9.125  1     2  xp         nb         vss        vss
    m4.a    n  9.125  1     2  xn         nb         vss        vss
    m4.b    n  9.125  1     2  xn         nb         vss        vss
    m4.c    n  9.125  1     2  xn         nb         vss        vss
    m4.d    n  9.125  1     2  xn         nb         vss        vss
    m5      n  6      0.4   8  otap       bn1i       xp         vss
    m6      n  6      0.4   8  otan       bn2i       xn         vss
    m7      p  13.5   1     4  yp         cmi        vdd        vdd
    m8      p  13.5   1     4  yn         cmi        vdd        vdd
    m9      p  8      0.4   4  otap       bp1i       yp         yp
    m10     p  8      0.4   4  otan       bp2i       yn         yn
    ma0     p  5      0.5   2  aux_sa     pb         vdd        vdd
    ma1     p  6      0.5   4  xp         auxn       aux_sa     aux_sa
    ma2     p  6      0.5   4  xn         auxp       aux_sb     aux_sb
    ma3     p  5      0.5   2  aux_sb     pb         vdd        vdd
    mbn10   p  4      0.5   8  bn1_tail   pb         vdd        vdd
    mbn11   p  5      0.3   2  bn1_fa     refn       bn1_tail   vdd
    mbn12   p  5      0.3   2  bn1_fb     xp         bn1_tail   vdd
    mbn13   n  6      1     4  bn1_fa     nb         vss        vss
    mbn14   n  6      1     4  bn1_fb     nb         vss        vss
    mbn15   n  4      1     1  bn1_mirror ibias      bn1_fa     vss
    mbn16   n  4      1     1  bn1o       ibias      bn1_fb     vss
    mbn17   p  4      2     2  bn1_mirror bn1_mirror vdd        vdd
    mbn18   p  4      2     2  bn1o       bn1_mirror vdd        vdd
    mbn20   p  4      0.5   8  bn2_tail   pb         vdd        vdd
    mbn21   p  5      0.3   2  bn2_fa     refn       bn2_tail   vdd
    mbn22   p  5      0.3   2  bn2_fb     xn         bn2_tail   vdd
    mbn23   n  6      1     4  bn2_fa     nb         vss        vss
    mbn24   n  6      1     4  bn2_fb     nb         vss        vss
    mbn25   n  4      1     1  bn2_mirror ibias      bn2_fa     vss
    mbn26   n  4      1     1  bn2o       ibias      bn2_fb     vss
    mbn27   p  4      2     2  bn2_mirror bn2_mirror vdd        vdd
    mbn28   p  4      2     2  bn2o       bn2_mirror vdd        vdd
    mbp10   p  10     0.5   4  bp1o       yp         vdd        vdd
    mbp11   n  3      1     2  bp1o       nb         vss        vss
    mbp20   p  10     0.5   4  bp2o       yn         vdd        vdd
    mbp21   n  3      1     2  bp2o       nb         vss        vss
    s_ck1an n  1      0.13  1  cmp        ck1        vcm        vss
    s_ck1ap p  2      0.13  1  cmp        ck1_b      vcm        vdd
    s_ck1bn n  1      0.13  1  cmn        ck1        vcm        vss
    s_ck1bp p  2      0.13  1  cmn        ck1_b      vcm        vdd
    s_ck1cn n  1      0.13  1  cm_plate   ck1        pc         vss
    s_ck1cp p  2      0.13  1  cm_plate   ck1_b      pc         vdd
    s_ck2an n  1      0.13  1  cmp        ck2        outp       vss
    s_ck2ap p  2      0.13  1  cmp        ck2_b      outp       vdd
    s_ck2bn n  1      0.13  1  cmn        ck2        outn       vss
    s_ck2bp p  2      0.13  1  cmn        ck2_b      outn       vdd
    s_ck2cn n  1      0.13  1  cm_plate   ck2        cmo        vss
    s_ck2cp p  2      0.13  1  cm_plate   ck2_b      cmo        vdd
    s_nul1n n  1      0.13  1  snp        nul        vcm        vss
    s_nul1p p  1      0.13  1  snp        nul_b      vcm        vdd
    s_nul2n n  1      0.13  1  snn        nul        vcm        vss
    s_nul2p p  1      0.13  1  snn        nul_b      vcm        vdd
    s_nul3n n  1      0.13  1  outn       nul        auxp       vss
    s_nul3p p  1      0.13  1  outn       nul_b      auxp       vdd
    s_nul4n n  1      0.13  1  outp       nul        auxn       vss
    s_nul4p p  1      0.13  1  outp       nul_b      auxn       vdd
    s_nul5n n  1      0.13  1  auxp       nul        cup        vss
    s_nul5p p  1      0.13  1  auxp       nul_b      cup        vdd
    s_nul6n n  1      0.13  1  auxn       nul        cun        vss
    s_nul6p p  1      0.13  1  auxn       nul_b      cun        vdd
    s_azo1n n  1      0.13  1  auxp       azo        cazp       vss
    s_azo1p p  1      0.13  1  auxp       azo_b      cazp       vdd
    s_azo2n n  1      0.13  1  auxn       azo        cazn       vss
    s_azo2p p  1      0.13  1  auxn       azo_b      cazn       vdd
    s_upd1n n  1      0.13  1  cup        upd        cazp       vss
    s_upd1p p  1      0.13  1  cup        upd_b      cazp       vdd
    s_upd2n n  1      0.13  1  cun        upd        cazn       vss
    s_upd2p p  1      0.13  1  cun        upd_b      cazn       vdd
    s_ug1n  n  4      0.13  1  outp       ug         snn        vss
    s_ug1p  p  4      0.13  1  outp       ug_b       snn        vdd
    s_ug2n  n  4      0.13  1  outn       ug         snp        vss
    s_ug2p  p  4      0.13  1  outn       ug_b       snp        vdd
    s_rtpn  n  2      0.13  1  csr_top    rtp        vpix       vss
    s_rtpp  p  4      0.13  1  csr_top    rtp_b      vpix       vdd
    s_stpn  n  2      0.13  1  css_top    stp        vpix       vss
    s_stpp  p  4      0.13  1  css_top    stp_b      vpix       vdd
    s_bcrn  n  1      0.13  1  csr_bottom bcr        vcm        vss
    s_bcrp  p  2      0.13  1  csr_bottom bcr_b      vcm        vdd
    s_bcsn  n  1      0.13  1  css_bottom bcs        vcm        vss
    s_bcsp  p  2      0.13  1  css_bottom bcs_b      vcm        vdd
    s_sbsn  n  6      0.13  1  css_bottom sbs        snp        vss
    s_sbsp  p  4      0.13  1  css_bottom sbs_b      snp        vdd
    s_rxfn  n  6      0.13  1  csr_bottom rxf        snn        vss
    s_rxfp  p  4      0.13  1  csr_bottom rxf_b      snn        vdd
    s_tshn  n  6      0.13  1  csr_top    tsh        css_top    vss
    s_tshp  p  12     0.13  1  csr_top    tsh_b      css_top    vdd
    s_dis1n n  1      0.13  1  csr_top    dis        vcm        vss
    s_dis1p p  2      0.13  1  csr_top    dis_b      vcm        vdd
    s_dis2n n  1      0.13  1  css_top    dis        vcm        vss
    s_dis2p p  2      0.13  1  css_top    dis_b      vcm        vdd
    s_atp1n n  2      0.13  1  ap         atp        vrefp      vss
    s_atp1p p  4      0.13  1  ap         atp_b      vrefp      vdd
    s_atp2n n  2      0.13  1  an         atp        vrefn      vss
    s_atp2p p  4      0.13  1  an         atp_b      vrefn      vdd
    s_atc1n n  2      0.13  1  ap         atc        vcm        vss
    s_atc1p p  4      0.13  1  ap         atc_b      vcm        vdd
    s_atc2n n  2      0.13  1  an         atc        vcm        vss
    s_atc2p p  4      0.13  1  an         atc_b      vcm        vdd
    s_abt1n n  2      0.13  1  ap_bottom  abt        vrefn      vss
    s_abt1p p  4      0.13  1  ap_bottom  abt_b      vrefn      vdd
    s_abt2n n  2      0.13  1  an_bottom  abt        vrefp      vss
    s_abt2p p  4      0.13  1  an_bottom  abt_b      vrefp      vdd
    s_abv1n n  6      0.13  1  ap_bottom  abv        vcm        vss
    s_abv1p p  4      0.13  1  ap_bottom  abv_b      vcm        vdd
    s_abv2n n  6      0.13  1  an_bottom  abv        vcm        vss
    s_abv2p p  4      0.13  1  an_bottom  abv_b      vcm        vdd
    s_bbv1n n  12     0.13  1  bp_bottom  bbv        vcm        vss
    s_bbv1p p  4      0.13  1  bp_bottom  bbv_b      vcm        vdd
    s_bbv2n n  12     0.13  1  bn_bottom  bbv        vcm        vss
    s_bbv2p p  4      0.13  1  bn_bottom  bbv_b      vcm        vdd
    s_shr1n n  8      0.13  1  ap         shr        bp         vss
    s_shr1p p  16     0.13  1  ap         shr_b      bp         vdd
    s_shr2n n  8      0.13  1  an         shr        bn         vss
    s_shr2p p  16     0.13  1  an         shr_b      bn         vdd
    s_bcl1n n  4      0.13  1  bp         bcl        vcm        vss
    s_bcl1p p  4      0.13  1  bp         bcl_b      vcm        vdd
    s_bcl2n n  4      0.13  1  bn         bcl        vcm        vss
    s_bcl2p p  4      0.13  1  bn         bcl_b      vcm        vdd
    s_dad1n n  8      0.13  1  bp         dad        snp        vss
    s_dad1p p  16     0.13  1  bp         dad_b      snp        vdd
    s_dad2n n  8      0.13  1  bn         dad        snn        vss
    s_dad2p p  16     0.13  1  bn         dad_b      snn        vdd
    s_dsb1n n  8      0.13  1  bp         dsb        snn        vss
    s_dsb1p p  16     0.13  1  bp         dsb_b      snn        vdd
    s_dsb2n n  8      0.13  1  bn         dsb        snp        vss
    s_dsb2p p  16     0.13  1  bn         dsb_b      snp        vdd
    d_ap1n  n  1      0.13  1  ap         vss        vcm        vss
    d_ap1p  p  2      0.13  1  ap         vdd        vcm        vdd
    d_ap2n  n  1      0.13  1  ap         vss        vcm        vss
    d_ap2p  p  2      0.13  1  ap         vdd        vcm        vdd
    d_an1n  n  1      0.13  1  an         vss        vcm        vss
    d_an1p  p  2      0.13  1  an         vdd        vcm        vdd
    d_an2n  n  1      0.13  1  an         vss        vcm        vss
    d_an2p  p  2      0.13  1  an         vdd        vcm        vdd
    d_bpn   n  2      0.13  1  bp         vss        vcm        vss
    d_bpp   p  4      0.13  1  bp         vdd        vcm        vdd
    d_bnn   n  2      0.13  1  bn         vss        vcm        vss
    d_bnp   p  4      0.13  1  bn         vdd        vcm        vdd
    h_dad1n n  0.5    0.13  1  snp        dad_b      snp        vss
    h_dad1p p  1      0.13  1  snp        dad        snp        vdd
    h_dad2n n  0.5    0.13  1  snn        dad_b      snn        vss
    h_dad2p p  1      0.13  1  snn        dad        snn        vdd
    h_dsb1n n  0.5    0.13  1  snn        dsb_b      snn        vss
    h_dsb1p p  1      0.13  1  snn        dsb        snn        vdd
    h_dsb2n n  0.5    0.13  1  snp        dsb_b      snp        vss
    h_dsb2p p  1      0.13  1  snp        dsb        snp        vdd
}

# ---------------------------------------------------------------------------
# Capacitor units: side, top plate, bottom plate
# ---------------------------------------------------------------------------
# A 1.5 pF capacitor is four 15.8 um units and CAZ four 27.4 um units.
# Dummies have both plates on vss.

set caps {
    A    15.8  ap        ap_bottom
    B    15.8  bp        bp_bottom
    a    15.8  an        an_bottom
    b    15.8  bn        bn_bottom
    F    15.8  snn       outp
    f    15.8  snp       outn
    R    15.8  csr_top   csr_bottom
    S    15.8  css_top   css_bottom
    D    15.8  vss       vss
    Z    27.4  cazp      vcm
    z    27.4  cazn      vcm
    E    27.4  vss       vss
    U    14.1  cup       vcm
    u    14.1  cun       vcm
    C    23    cmo       outp
    c    23    cmo       outn
    P    11.5  cm_plate  cmp
    p    11.5  cm_plate  cmn
    Q    8.2   bp1o      vdd
    q    8.2   bp2o      vdd
    N    16    bn1o      vss
    n    16    bn2o      vss
}

# ---------------------------------------------------------------------------
# Floor plan, top to bottom
# ---------------------------------------------------------------------------
# Each row lists its left half from the spine outwards, then the right half
# in the same order, mirrored. Capacitor rows name units by their letter.

set rows {
    mos {mb0 mb1 mb5 mr1}                     {mb4 mr2}
    mos {mb2 mb3 ma0}                         {mpc.a mpc.b ma3}
    mos {mt.a}                                {mt.b}
    mos {m2.a m1.a}                           {m2.b m1.b}
    mos {m1.c m2.c}                           {m1.d m2.d}
    mos {ma1 raux}                            {ma2}
    mos {m5 m9 m7}                            {m6 m10 m8}
    mos {m4.a m3.a}                           {m4.b m3.b}
    mos {m3.c m4.c}                           {m3.d m4.d}
    mos {mbn10 mbn11 mbn12}                   {mbn20 mbn21 mbn22}
    mos {mbn13 mbn14 mbn15 mbn16}             {mbn23 mbn24 mbn25 mbn26}
    mos {mbn17 mbn18 mbp10 mbp11}             {mbn27 mbn28 mbp20 mbp21}
    mos {s_ck1an s_ck1ap s_ck2an s_ck2ap s_ck1cn s_ck1cp}
        {s_ck1bn s_ck1bp s_ck2bn s_ck2bp s_ck2cn s_ck2cp}
    mos {s_nul1n s_nul1p s_nul4n s_nul4p s_nul6n s_nul6p}
        {s_nul2n s_nul2p s_nul3n s_nul3p s_nul5n s_nul5p}
    mos {s_azo1n s_azo1p s_upd1n s_upd1p}     {s_azo2n s_azo2p s_upd2n s_upd2p}
    mos {s_ug1n s_ug1p s_sbsn s_sbsp s_bcsn s_bcsp s_stpn s_stpp}
        {s_ug2n s_ug2p s_rxfn s_rxfp s_bcrn s_bcrp s_rtpn s_rtpp}
    mos {s_tshn s_tshp s_dis1n s_dis1p}       {s_dis2n s_dis2p}
    mos {s_atp1n s_atp1p s_dad1n s_dad1p s_atc1n s_atc1p s_dsb1n s_dsb1p}
        {s_atp2n s_atp2p s_dad2n s_dad2p s_atc2n s_atc2p s_dsb2n s_dsb2p}
    mos {s_shr1n s_shr1p s_bcl1n s_bcl1p d_ap1n d_ap1p d_bpn d_bpp d_ap2n d_ap2p}
        {s_shr2n s_shr2p s_bcl2n s_bcl2p d_an1n d_an1p d_bnn d_bnp d_an2n d_an2p}
    mos {s_abt1n s_abt1p s_abv1n s_abv1p s_bbv1n s_bbv1p h_dad1n h_dad1p h_dsb2n h_dsb2p}
        {s_abt2n s_abt2p s_abv2n s_abv2p s_bbv2n s_bbv2p h_dad2n h_dad2p h_dsb1n h_dsb1p}
    cap {D D D D D D}                         {D D D D D D}
    cap {D A B B A D}                         {D a b b a D}
    cap {D B A A B D}                         {D b a a b D}
    cap {D D D D D D}                         {D D D D D D}
    cap {D D D D D D}                         {D D D D D D}
    cap {D R S F F D}                         {D S R f f D}
    cap {D S R F F D}                         {D R S f f D}
    cap {D D D D D D}                         {D D D D D D}
    cap {E E E E}                             {E E E E}
    cap {E Z Z E}                             {E z z E}
    cap {E Z Z E}                             {E z z E}
    cap {E E E E}                             {E E E E}
    cap {D U C D}                             {D u c D}
    cap {D P Q N D}                           {D p q n D}
    cap {D D D D D}                           {D D D D D}
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

set pitch 0.6
set gap   2.0

proc ongrid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc pad {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal under a stacked via, long enough for the minimum area
proc landing {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# Label positions and bounding box of a generated cell, in its own microns
# (a generated transistor or resistor .mag counts in 5 nm)
proc pins {def} {
    global pincache
    if {[info exists pincache($def)]} { return $pincache($def) }
    load $def
    select top cell
    set result [dict create bbox [box values]]
    select clear
    save $def
    set file [open $def.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            dict set result $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    close $file
    load integrator
    set pincache($def) $result
    return $result
}

# One cell per distinct device, reused by every instance of that size
proc devicecell {kind args} {
    global defcache
    set key "$kind $args"
    if {[info exists defcache($key)]} { return $defcache($key) }
    box 0 0 0 0
    magic::gencell sg13g2::$kind tmp_device {*}$args
    select cell tmp_device
    set def [instance list celldef]
    delete
    set defcache($key) $def
    return $def
}

proc place {def name x y mirror} {
    box 0 0 0 0
    if {$mirror} {
        getcell $def child 0 0 parent [ongrid $x]um [ongrid $y]um h
    } else {
        getcell $def child 0 0 parent [ongrid $x]um [ongrid $y]um
    }
    identify $name
}

# ---------------------------------------------------------------------------
# Cells and their pins
# ---------------------------------------------------------------------------

cellname rename (UNNAMED) integrator
load integrator
snap internal

foreach {name type wf l nf d g s b} $mos {
    set kind [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    # Under 0.6 um the gate and drain vias of the generator collide, so the
    # gate leaves on Metal1 through a ring that is open at top and bottom.
    set tiny [expr {$wf < 0.6}]
    if {$tiny} {
        set def [devicecell $kind w $wf l $l nf $nf guard 1 viagate 0 gtc 0 gbc 0 full_metal 0]
    } else {
        set def [devicecell $kind w $wf l $l nf $nf guard 1]
    }
    set p [pins $def]
    if {$nf == 1} {
        set sd [list [lindex [dict get $p D] 0] [lindex [dict get $p S] 0]]
        set gates [list [lindex [dict get $p G] 0]]
        set ysd [lindex [dict get $p D] 1]
        set yg  [lindex [dict get $p G] 1]
    } else {
        set sd {}
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            set label [expr {$k % 2 ? "S$k" : "D$k"}]
            lappend sd [lindex [dict get $p $label] 0]
            lappend gates [lindex [dict get $p G$k] 0]
        }
        lappend sd [expr {2 * [lindex $sd end] - [lindex $sd end-1]}]
        set ysd [lindex [dict get $p D0] 1]
        set yg  [lindex [dict get $p G0] 1]
    }
    set list {}
    set k 0
    foreach x $sd {
        lappend list [list [expr {$k % 2 ? $s : $d}] $x $ysd [expr {$tiny ? "sdtiny" : "sd"}] up]
        incr k
    }
    if {$tiny} {
        foreach x $gates {
            lappend list [list $g $x [expr {-abs($yg)}] gtiny down]
            lappend list [list - $x [expr {abs($yg)}] m1stub none]
        }
        lappend list [list $b [expr {[lindex $sd 0] - 0.51}] $ysd m1 down]
    } else {
        foreach x $gates {
            lappend list [list $g $x [expr {-abs($yg)}] m2 down]
            lappend list [list - $x [expr {abs($yg)}] stub none]
        }
        lappend list [list $b [expr {[lindex $sd 0] - 0.6}] [lindex [dict get $p B] 1] m1 down]
    }
    set element($name) [list $def [dict get $p bbox] $list]
}

# aux_sa to aux_sb degeneration, one rppd with its own substrate ring
set def [devicecell rppd w 1 l 13 bar 0]
set p [pins $def]
set element(raux) [list $def [dict get $p bbox] [list \
    [list aux_sa {*}[dict get $p R1] m2 up] \
    [list aux_sb {*}[dict get $p R2] m2 down] \
    [list vss [expr {[lindex [dict get $p B] 0] + 0.6}] [lindex [dict get $p B] 1] m1 down]]]

foreach {letter side top bottom} $caps {
    set unit($letter) [list [devicecell cap_cmim w $side l $side] $side $top $bottom]
}

# ---------------------------------------------------------------------------
# Spine: one Metal5 column per net
# ---------------------------------------------------------------------------

set nets {aux_sa aux_sb}
foreach {name type wf l nf d g s b} $mos { lappend nets $d $g $s $b }
foreach {letter side top bottom} $caps { lappend nets $top $bottom }
# A and B of each half sit at their own edge of the spine, share a column
# span and keep 4 um clear on each side, so that their top-plate wiring
# matches within 1 fF.
set matched {ap bp an bn}
set nets [lsort -unique $nets]
set others [lmap net $nets { expr {$net in $matched ? [continue] : $net} }]
set order [concat {ap | | bp | |} $others {| | bn | | an}]
set x 0.0
foreach net $order {
    if {$net eq "|"} {
        set x [expr {$x + 2.0}]
        continue
    }
    set column($net) [expr {$x + $pitch / 2.0}]
    set x [expr {$x + $pitch}]
}
foreach net $nets { set column($net) [expr {$column($net) - $x / 2.0}] }
set spine $x
set inner [expr {$spine / 2.0 + $gap}]

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

proc capunit {letter} {
    global unit
    lassign $unit($letter) def side top bottom
    set half  [expr {$side / 2.0}]
    set plate [expr {$half + 0.6}]
    set tab   [expr {$half + 1.2}]
    set bbox  [list -$plate -$plate [expr {$tab + 2.4}] $plate]
    set pinlist [list [list $top [expr {$tab + 1.8}] [expr {-$half + 1.05}] cap band] \
                      [list $bottom -$half -$half cap band]]
    return [list $def $bbox $pinlist $half $tab]
}

proc flipx {x mirror} { return [expr {$mirror ? -$x : $x}] }

set top 0.0
set rowcount 0
set serial 0
foreach {kind left right} $rows {
    incr rowcount

    # placement along the row, outwards from the spine
    set items {}
    foreach side {0 1} names [list $left $right] {
        set cursor $inner
        foreach name $names {
            if {$kind eq "mos"} {
                lassign $element($name) def bbox pinlist
                set extra {}
            } else {
                lassign [capunit $name] def bbox pinlist half tab
                set extra [list $half $tab]
            }
            lassign $bbox bx1 by1 bx2 by2
            set x [expr {$side ? $cursor + $bx2 : -$cursor - $bx2}]
            set cursor [expr {$cursor + $bx2 - $bx1 + $gap}]
            lappend items [list $side $name $def $x $by1 $by2 $pinlist $extra]
        }
    }

    # one track per net and side in each band, A and B nearest the devices
    array unset slot
    array unset next
    set used(up) 0; set used(down) 0; set used(band) 0
    set ymax -1e9; set ymin 1e9
    foreach item $items {
        lassign $item side name def x by1 by2 pinlist
        set ymax [expr {max($ymax, $by2)}]
        set ymin [expr {min($ymin, $by1)}]
    }
    foreach pass {1 0} {
      foreach item $items {
        lassign $item side name def x by1 by2 pinlist
        foreach pin $pinlist {
            lassign $pin net px py layer dir
            if {$layer in {stub m1stub}} continue
            if {($net in $matched) != $pass} continue
            if {![info exists slot($side,$dir,$net)]} {
                # A and B tracks get an empty track on each side
                set wide [expr {$net in $matched}]
                if {![info exists next($side,$dir)]} { set next($side,$dir) 0 }
                set count [expr {$next($side,$dir) + $wide}]
                set slot($side,$dir,$net) [expr {2 * $count + $side}]
                set next($side,$dir) [expr {$count + 1 + $wide}]
                set used($dir) [expr {max($used($dir), 2 * $next($side,$dir))}]
            }
        }
      }
    }

    if {$kind eq "mos"} {
        set origin [expr {$top - $ymax - 0.8 - $used(up) * $pitch}]
        set bottom [expr {$origin + $ymin - 0.8 - $used(down) * $pitch}]
    } else {
        set origin [expr {$top - $ymax - 0.5}]
        set bottom [expr {$origin + $ymin - 0.5}]
        if {$used(band) * $pitch > $ymax - $ymin - 4.0} {
            error "row $rowcount: $used(band) tracks do not fit under its capacitors"
        }
    }

    # instances, pins and risers
    array unset reach
    foreach item $items {
        lassign $item side name def x by1 by2 pinlist extra
        set base $origin
        if {$kind eq "mos"} {
            set label [string map {. _} $name]
        } else {
            set label "c${rowcount}_[incr serial]_$name"
            set origin [expr {$base + $ymin - $by1}]
        }
        place $def $label $x $origin $side
        if {$kind eq "cap"} {
            lassign $extra half tab
            foreach {layer x1 y1 x2 y2} [list \
                    metal6 [expr {$half - 1.0}] [expr {-$half + 0.2}] [expr {$tab + 1.3}] [expr {-$half + 1.9}] \
                    metal5 $tab [expr {-$half + 0.2}] [expr {$tab + 2.4}] [expr {-$half + 1.9}] \
                    via5 [expr {$tab + 0.25}] [expr {-$half + 0.65}] [expr {$tab + 1.05}] [expr {-$half + 1.45}]] {
                set a [expr {$x + [flipx $x1 $side]}]
                set b [expr {$x + [flipx $x2 $side]}]
                rect $layer [expr {min($a, $b)}] [expr {$origin + $y1}] [expr {max($a, $b)}] [expr {$origin + $y2}]
            }
        }
        foreach pin $pinlist {
            lassign $pin net px py layer dir
            if {$layer in {stub m1stub}} {
                # the unused top gate contact gets the minimum metal area
                set xp [expr {$x + [flipx $px $side]}]
                set yp [expr {$origin + $py}]
                if {$layer eq "stub"} {
                    vwire metal2 $xp [expr {$yp - 0.05}] [expr {$yp + 0.62}] 0.2
                } else {
                    vwire metal1 $xp $yp [expr {$yp + 0.6}] 0.2
                }
                continue
            }
            set k $slot($side,$dir,$net)
            switch $dir {
                up   { set ytrack [expr {$base + $ymax + 0.8 + $k * $pitch}] }
                down { set ytrack [expr {$base + $ymin - 0.8 - $k * $pitch}] }
                band { set ytrack [expr {$base + $ymin + 2.4 + $k * $pitch}] }
            }
            set xp [expr {$x + [flipx $px $side]}]
            set yp [expr {$origin + $py}]
            switch $layer {
                sd - sdtiny {
                    if {$layer eq "sdtiny"} { vwire metal2 $xp [expr {$yp - 0.26}] [expr {$yp + 0.26}] 0.2 }
                    pad via2 $xp $yp
                    vwire metal3 $xp $yp $ytrack 0.2
                    pad via3 $xp $ytrack
                }
                m1 - m2 - gtiny {
                    if {$layer eq "gtiny"} {
                        vwire metal1 $xp $yp [expr {$yp - 0.8}] 0.2
                        set yp [expr {$yp - 0.8}]
                    }
                    if {$layer ne "m2"} { pad via1 $xp $yp }
                    vwire metal2 $xp $yp $ytrack 0.2
                    pad via2 $xp $ytrack
                    pad via3 $xp $ytrack
                    landing metal3 $xp $ytrack
                }
                cap {
                    pad via4 $xp $yp
                    pad via3 $xp $yp
                    landing metal4 $xp $yp
                    vwire metal3 $xp $yp $ytrack 0.2
                    pad via3 $xp $ytrack
                }
            }
            set key "$side,$dir,$net"
            if {![info exists reach($key)] || abs($xp) > abs($reach($key))} { set reach($key) $xp }
            lappend tracks($net) $ytrack
        }
        set origin $base
    }

    # A and B tracks of a row reach equally far
    foreach {first second} {ap bp an bn} {
        foreach key [array names reach "*,$first"] {
            lassign [split $key ,] side dir
            set other "$side,$dir,$second"
            if {![info exists reach($other)]} continue
            set far [expr {abs($reach($key)) > abs($reach($other)) ? $reach($key) : $reach($other)}]
            set reach($key) $far
            set reach($other) $far
        }
    }

    # tracks to the spine
    foreach key [array names reach] {
        lassign [split $key ,] side dir net
        set k $slot($key)
        switch $dir {
            up   { set ytrack [expr {$origin + $ymax + 0.8 + $k * $pitch}] }
            down { set ytrack [expr {$origin + $ymin - 0.8 - $k * $pitch}] }
            band { set ytrack [expr {$origin + $ymin + 2.4 + $k * $pitch}] }
        }
        hwire metal4 $ytrack $reach($key) $column($net)
        pad via4 $column($net) $ytrack
    }
    puts [format "row %2d  %8.2f to %8.2f  %s" $rowcount $top $bottom $left]
    set top [expr {$bottom - 1.0}]
}

# ---------------------------------------------------------------------------
# Spine columns and ports
# ---------------------------------------------------------------------------

set ports {vdd vss vcm vrefp vrefn ibias vpix outp outn otap otan snp snn cmo
    cmi bn1o bn1i bn2o bn2i bp1o bp1i bp2o bp2i nul nul_b azo azo_b upd upd_b
    ug ug_b ck1 ck1_b ck2 ck2_b rtp rtp_b bcr bcr_b stp stp_b sbs sbs_b rxf
    rxf_b tsh tsh_b dis dis_b atp atp_b atc atc_b abt abt_b abv abv_b bbv bbv_b
    shr shr_b dad dad_b dsb dsb_b bcl bcl_b bcs bcs_b}

foreach {first second} {ap bp an bn} {
    set both [concat $tracks($first) $tracks($second)]
    set tracks($first) $both
    set tracks($second) $both
}

# B's top plate meets more switch wiring than A's (the wide dump switches),
# so A's column runs on below its last track as a 4 um strip until the
# extracted parasitics agree.
set trimwidth 4.0
set trim {ap 221.0 an 230.0}
foreach {net length} $trim {
    set y1 [lindex [lsort -real $tracks($net)] 0]
    set inward [expr {$column($net) < 0 ? 1 : -1}]
    set x1 [expr {$column($net) - 0.15 * $inward}]
    set x2 [expr {$column($net) + $trimwidth * $inward}]
    rect metal5 [expr {min($x1, $x2)}] [expr {$y1 - $length}] [expr {max($x1, $x2)}] $y1
}

foreach net $nets {
    set ys [lsort -real $tracks($net)]
    set y1 [lindex $ys 0]
    set y2 [expr {max([lindex $ys end], $y1 + 1.0)}]
    vwire metal5 $column($net) $y1 $y2
    box [ongrid [expr {$column($net) - 0.1}]]um [ongrid [expr {$y2 - 0.3}]]um \
        [ongrid [expr {$column($net) + 0.1}]]um [ongrid [expr {$y2 - 0.1}]]um
    label $net c metal5
    if {$net in $ports} { port make [expr {[lsearch $ports $net] + 1}] }
}

select top cell
puts "integrator: [box width] x [box height] um, $rowcount rows"
writeall force
gds write integrator.gds
quit -noprompt
