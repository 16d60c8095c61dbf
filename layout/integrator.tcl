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
}

# ---------------------------------------------------------------------------
# Transmission gates: NMOS and PMOS width, drain, NMOS gate, source
# ---------------------------------------------------------------------------
# Every gate is 0.13 um long with one finger. The PMOS half takes the
# complementary gate (vdd where the NMOS gate is on vss) and its bulk on vdd.

set gates {
    s_ck1a  1     2    cmp        ck1    vcm
    s_ck1b  1     2    cmn        ck1    vcm
    s_ck1c  1     2    cm_plate   ck1    pc
    s_ck2a  1     2    cmp        ck2    outp
    s_ck2b  1     2    cmn        ck2    outn
    s_ck2c  1     2    cm_plate   ck2    cmo
    s_nul1  1     1    snp        nul    vcm
    s_nul2  1     1    snn        nul    vcm
    s_nul3  1     1    outn       nul    auxp
    s_nul4  1     1    outp       nul    auxn
    s_nul5  1     1    auxp       nul    cup
    s_nul6  1     1    auxn       nul    cun
    s_azo1  1     1    auxp       azo    cazp
    s_azo2  1     1    auxn       azo    cazn
    s_upd1  1     1    cup        upd    cazp
    s_upd2  1     1    cun        upd    cazn
    s_ug1   4     4    outp       ug     snn
    s_ug2   4     4    outn       ug     snp
    s_rtp   8     16   csr_top    rtp    vpix
    s_stp   8     16   css_top    stp    vpix
    s_bcr   1     2    csr_bottom bcr    vcm
    s_bcs   1     2    css_bottom bcs    vcm
    s_sbs   6     4    css_bottom sbs    snp
    s_rxf   6     4    csr_bottom rxf    snn
    s_tsh   6     12   csr_top    tsh    css_top
    s_dis1  1     2    csr_top    dis    vcm
    s_dis2  1     2    css_top    dis    vcm
    s_atp1  2     4    ap         atp    vrefp
    s_atp2  2     4    an         atp    vrefn
    s_atc1  2     4    ap         atc    vcm
    s_atc2  2     4    an         atc    vcm
    s_abt1  2     4    ap_bottom  abt    vrefn
    s_abt2  2     4    an_bottom  abt    vrefp
    s_abv1  6     4    ap_bottom  abv    vcm
    s_abv2  6     4    an_bottom  abv    vcm
    s_bbv1  12    4    bp_bottom  bbv    vcm
    s_bbv2  12    4    bn_bottom  bbv    vcm
    s_shr1  6     12   ap         shr    bp
    s_shr2  6     12   an         shr    bn
    s_bcl1  4     4    bp         bcl    vcm
    s_bcl2  4     4    bn         bcl    vcm
    s_dad1  8     16   bp         dad    snp
    s_dad2  8     16   bn         dad    snn
    s_dsb1  8     16   bp         dsb    snn
    s_dsb2  8     16   bn         dsb    snp
    d_ap1   9     16   ap         vss    vcm
    d_ap2   9     16   ap         vss    vcm
    d_an1   9     16   an         vss    vcm
    d_an2   9     16   an         vss    vcm
    d_bp    2     4    bp         vss    vcm
    d_bn    2     4    bn         vss    vcm
    h_dad1  4     8    snp        dad_b  snp
    h_dad2  4     8    snn        dad_b  snn
    h_dsb1  4     8    snn        dsb_b  snn
    h_dsb2  4     8    snp        dsb_b  snp
    h_sha1  3     6    ap         shr_b  ap
    h_shb1  3     6    bp         shr_b  bp
    h_sha2  3     6    an         shr_b  an
    h_shb2  3     6    bn         shr_b  bn
}

foreach {name wn wp d g s} $gates {
    switch -glob $g {
        vss     { set complement vdd }
        *_b     { set complement [string range $g 0 end-2] }
        default { set complement ${g}_b }
    }
    lappend mos ${name}n n $wn 0.13 1 $d $g $s vss ${name}p p $wp 0.13 1 $d $complement $s vdd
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
    P    16    cm_plate  cmp
    p    16    cm_plate  cmn
    Q    8.2   bp1o      vdd
    q    8.2   bp2o      vdd
    N    16    bn1o      vss
    n    16    bn2o      vss
}

# ---------------------------------------------------------------------------
# Floor plan, top to bottom
# ---------------------------------------------------------------------------
# Each row lists its left half from the spine outwards, then the right half
# in the same order, mirrored. A transmission gate places its NMOS and then
# its PMOS, and capacitor rows name units by their letter.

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
    mos {s_ck1a s_ck2a s_ck1c}                {s_ck1b s_ck2b s_ck2c}
    mos {s_nul1 s_nul4 s_nul6}                {s_nul2 s_nul3 s_nul5}
    mos {s_azo1 s_upd1}                       {s_azo2 s_upd2}
    mos {s_ug1 s_sbs s_bcs s_stp}             {s_ug2 s_rxf s_bcr s_rtp}
    mos {s_tsh s_dis1}                        {s_dis2}
    mos {s_atp1 s_dad1 s_atc1 s_dsb1}         {s_atp2 s_dad2 s_atc2 s_dsb2}
    mos {s_shr1 s_bcl1 d_ap1 d_bp d_ap2}      {s_shr2 s_bcl2 d_an1 d_bn d_an2}
    mos {s_abt1 s_abv1 s_bbv1 h_dad1 h_dsb2}  {s_abt2 s_abv2 s_bbv2 h_dad2 h_dsb1}
    mos {h_sha1 h_shb1}                       {h_sha2 h_shb2}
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
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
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
    getcell $def child 0 0 parent [ongrid $x]um [ongrid $y]um {*}[expr {$mirror ? "h" : ""}]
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
    # Under 0.6 um the generator's gate and drain vias collide.
    if {$wf < 0.6} { error "$name: finger of $wf um is under 0.6 um" }
    set def [devicecell $kind w $wf l $l nf $nf guard 1]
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
        lappend list [list [expr {$k % 2 ? $s : $d}] $x $ysd sd up]
        incr k
    }
    foreach x $gates {
        lappend list [list $g $x [expr {-abs($yg)}] m2 down]
        lappend list [list - $x [expr {abs($yg)}] stub none]
    }
    lappend list [list $b [expr {[lindex $sd 0] - 0.6}] [lindex [dict get $p B] 1] m1 down]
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

# Track k over, under or inside a row whose cells span ymin to ymax
proc track {dir k origin ymin ymax} {
    global pitch
    switch $dir {
        up   { return [expr {$origin + $ymax + 0.8 + $k * $pitch}] }
        down { return [expr {$origin + $ymin - 0.8 - $k * $pitch}] }
        band { return [expr {$origin + $ymin + 2.4 + $k * $pitch}] }
    }
}

set top 0.0
set rowcount 0
set serial 0
foreach {kind left right} $rows {
    incr rowcount

    # placement along the row, outwards from the spine
    set items {}
    set ymax -1e9; set ymin 1e9
    foreach side {0 1} names [list $left $right] {
        if {$kind eq "mos"} {
            set names [concat {*}[lmap name $names {
                expr {[info exists element($name)] ? $name : [list ${name}n ${name}p]} }]]
        }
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
            set ymax [expr {max($ymax, $by2)}]
            set ymin [expr {min($ymin, $by1)}]
            lappend items [list $side $name $def $x $by1 $by2 $pinlist $extra]
        }
    }

    # one track per net and side in each band, A and B nearest the devices
    array unset slot
    array unset next
    array set used {up 0 down 0 band 0}
    foreach pass {1 0} {
        foreach item $items {
            set side [lindex $item 0]
            foreach pin [lindex $item 6] {
                lassign $pin net px py layer dir
                set wide [expr {$net in $matched}]
                if {$layer eq "stub" || $wide != $pass || [info exists slot($side,$dir,$net)]} continue
                # A and B tracks get an empty track on each side
                set count [expr {[incr next($side,$dir) 0] + $wide}]
                set slot($side,$dir,$net) [expr {2 * $count + $side}]
                set next($side,$dir) [expr {$count + 1 + $wide}]
                set used($dir) [expr {max($used($dir), 2 * $next($side,$dir))}]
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
                rect $layer [expr {$x + [flipx $x1 $side]}] [expr {$origin + $y1}] \
                            [expr {$x + [flipx $x2 $side]}] [expr {$origin + $y2}]
            }
        }
        foreach pin $pinlist {
            lassign $pin net px py layer dir
            set xp [expr {$x + [flipx $px $side]}]
            set yp [expr {$origin + $py}]
            if {$layer eq "stub"} {
                # the unused top gate contact gets the minimum metal area
                vwire metal2 $xp [expr {$yp - 0.05}] [expr {$yp + 0.62}] 0.2
                continue
            }
            set ytrack [track $dir $slot($side,$dir,$net) $base $ymin $ymax]
            switch $layer {
                sd {
                    pad via2 $xp $yp
                    vwire metal3 $xp $yp $ytrack 0.2
                    pad via3 $xp $ytrack
                }
                m1 - m2 {
                    if {$layer eq "m1"} { pad via1 $xp $yp }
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
        set ytrack [track $dir $slot($key) $origin $ymin $ymax]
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

# B's top plate still meets a little more wiring than A's, so A's column
# runs on below its last track as a 4 um strip until the extracted
# parasitics agree.
set trimwidth 4.0
set trim {ap 54.0 an 53.0}
foreach {net length} $trim {
    set y1 [lindex [lsort -real $tracks($net)] 0]
    set inward [expr {$column($net) < 0 ? 1 : -1}]
    rect metal5 [expr {$column($net) - 0.15 * $inward}] [expr {$y1 - $length}] \
                [expr {$column($net) + $trimwidth * $inward}] $y1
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
