# PUDEX charge amplifier, placed from the kit's generators and wired by hand-placed paths
drc off
snap internal
load csa -silent

proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hwire {layer y x1 x2} { rect $layer [expr {min($x1,$x2)-0.15}] [expr {$y-0.15}] [expr {max($x1,$x2)+0.15}] [expr {$y+0.15}] }
proc vwire {layer x y1 y2} { rect $layer [expr {$x-0.15}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.15}] [expr {max($y1,$y2)+0.15}] }

# a via region of 0.2 um holds exactly one 0.19 um cut
proc cut {via x y} { rect $via [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }

# a label that is not there leaves the box where it was, so start it far away
proc at {inst label} {
    box -9999um -9999um -9999um -9999um
    goto $inst/$label
    set point [lrange [box values] 0 1]
    if {$point eq {-9999 -9999}} { error "no label $label in $inst" }
    return $point
}
proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# devices: kind, finger width and length in um, fingers in a row, rows, drain gate source body
set devices {
    m1a    nmos 1    0.15 160 1  D1     IN     S1A    VSS
    m1b    nmos 1    0.15 160 1  S1A    IN     VSS    VSS
    m1dum  nmos 1    0.15 2   1  VSS    VSS    VSS    VSS
    m2     nmos 2.5  0.15 12  1  OUT    CASN   D1     VSS
    m3     pmos 5    0.15 30  1  OUT    CASP   S3     VDD
    m4     pmos 10   0.5  15  1  S3     VBP4F  VDD    VDD
    mp4d   pmos 10   0.5  1   1  VBP4   VBP4   VDD    VDD
    mn4    nmos 0.5  1    10  1  VBP4   VBN    VSS    VSS
    ms1    pmos 5    2    17  5  SPL    VBPF   VDD    VDD
    ms1dum pmos 5    2    2   5  VDD    VDD    VDD    VDD
    ms2    pmos 5    0.3  85  1  D1     VBPC   SPL    VDD
    ms2dum pmos 5    0.3  2   1  VDD    VDD    VDD    VDD
    mpd    pmos 5    2    2   1  PDC    IB_CSA VDD    VDD
    mpdc   pmos 5    0.3  2   1  IB_CSA VBPC   PDC    VDD
    mpc    pmos 1    2    1   1  VBPC   VBPC   VDD    VDD
    mnc    nmos 0.5  1    10  1  VBPC   VBN    VSS    VSS
    mpn    pmos 5    2    1   1  VBN    VBPF   VDD    VDD
    mnd    nmos 0.5  1    10  1  VBN    VBN    VSS    VSS
    mdn1   nmos 0.5  1    1   1  VDP    VBN    VSS    VSS
    mdp    pmos 0.5  1    20  8  VDP    VDP    VDD    VDD
    mrni   pmos 0.5  1    4   1  PRN    VDP    VDD    VDD
    mrpi   pmos 0.5  1    4   1  PRP    VDP    VDD    VDD
    m5a    nmos 0.15 0.15 50  1  BOOSTN G5     S5A    VSS
    m5b    nmos 0.15 0.15 50  1  S5A    G5     S5B    VSS
    m5c    nmos 0.15 0.15 50  1  S5B    G5     S5C    VSS
    m5d    nmos 0.15 0.15 50  1  S5C    G5     S5D    VSS
    m5e    nmos 0.15 0.15 50  1  S5D    G5     VSS    VSS
    m5l    pmos 5    2    10  1  BOOSTN VBPF   VDD    VDD
    mrn1   nmos 0.15 20   1   1  RN1    PRN    G5     VSS
    mrn2   nmos 0.15 20   1   1  RN2    PRN    RN1    VSS
    mrn3   nmos 0.15 20   1   1  RN3    PRN    RN2    VSS
    mrn4   nmos 0.15 20   1   1  BOOSTN PRN    RN3    VSS
    mswn   nmos 0.3  0.13 1   1  BOOSTN POR    G5     VSS
    mswnp  pmos 0.3  0.13 1   1  BOOSTN PORB   G5     VDD
    m5ra   nmos 0.15 0.15 5   1  SN     SN     R5A    VSS
    m5rb   nmos 0.15 0.15 5   1  R5A    SN     R5B    VSS
    m5rc   nmos 0.15 0.15 5   1  R5B    SN     R5C    VSS
    m5rd   nmos 0.15 0.15 5   1  R5C    SN     R5D    VSS
    m5re   nmos 0.15 0.15 5   1  R5D    SN     VSS    VSS
    m5rl   pmos 5    2    1   1  SN     VBPF   VDD    VDD
    mrnr   nmos 0.15 20   10  20 PRN    PRN    SN     VSS
    m6     pmos 0.5  0.2  1   1  BOOSTP G6     VDD    VDD
    m6l    nmos 0.5  1    10  1  BOOSTP VBN    VSS    VSS
    mrp1   nmos 0.15 20   1   1  RP1    PRP    G6     VSS
    mrp2   nmos 0.15 20   1   1  RP2    PRP    RP1    VSS
    mrp3   nmos 0.15 20   1   1  RP3    PRP    RP2    VSS
    mrp4   nmos 0.15 20   1   1  BOOSTP PRP    RP3    VSS
    mswpn  nmos 0.3  0.13 1   1  BOOSTP POR    G6     VSS
    m6r    pmos 0.5  0.2  1   1  SP     SP     VDD    VDD
    m6rl   nmos 0.5  1    10  1  SP     VBN    VSS    VSS
    mrpr   nmos 0.15 20   10  32 PRP    PRP    SP     VSS
    mip    pmos 0.6  0.13 1   1  PORB   POR    VDD    VDD
    min    nmos 0.3  0.13 1   1  PORB   POR    VSS    VSS
    mf     pmos 0.15 20   1   1  OUT    VFB    FB     VWELL
}
foreach {name kind w l nf rows drain gate source body} $devices {
    set device($name) [list $kind $w $l $nf $rows $drain $gate $source $body]
}

# capacitors: side in um, units in parallel, top plate, bottom plate; C_F has the geometry of
# one pole-zero unit
set capacitors {
    cf     18.2 1 FB OUT
    ccn    22.3 4 G5 D1
    ccp    28.8 1 G6 S3
    cbn    8.2  1 BOOSTN VSS
}

# Arrays (rows above 1) only for channels of 1 um or longer, because the gate wire of an array runs
# up between the drain and source wires, and at L = 0.15 um it touches them.
# rows from the bottom; NAME/K is copy K of a device, and copies of one device are joined in parallel
# M2 leads the first row to keep its OUT track short. G6 runs beside it in the same channel, and
# their coupling closes a positive loop through the p booster that rings near 10 kHz.
set rows {
    {m2 m1dum/1 m1a m1b m1dum/2 m6l m6rl mn4 mnc mnd mdn1 mswn mswpn min}
    {m5a m5b m5c m5d m5e m5ra m5rb m5rc m5rd m5re m6r m6}
    {mrn1 mrn2 mrn3 mrn4 mrp4 mrp3 mrp2 mrp1}
}
lappend rows {mrnr} {mrpr} {m3 m4 mp4d mpd mpdc mpc mpn mrni mrpi} \
    {ms1dum/1 ms1 ms1dum/2 mdp} {ms2dum/1 ms2 ms2dum/2} {m5l m5rl mswnp mip} {mf}

proc base {inst} { return [lindex [split $inst /] 0] }
proc instname {inst} { return [string map {/ _} $inst] }

# Narrow fingers get their gate contacts 0.08 um further out. At the kit's 0.22 um their metal1
# comes within 0.145 um of the drain and source metal, whose contacts widen the 0.15 um diffusion.
proc place {inst x y} {
    lassign $::device([base $inst]) kind w l nf rows
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::sg13_lv_$kind [instname $inst] w $w l $l nf $nf m $rows guard 1 set_y_to_guard 0.47 \
        conn_gates 1 gate_to_polycont [expr {$w < 0.3 ? 0.30 : 0.22}] topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1
    return [bbox [instname $inst]]
}

# terminals that reach metal3 tracks: stripe k of a device, its gate and its ring tap
set tracks [dict create]
proc track {net y x} { dict lappend ::tracks $net [list $y $x] }
# Generated labels: D S G for one finger, D0 S1 G for a row, D0_k S1_k Gk for row k of an array.
proc pinname {inst kind row} {
    lassign $::device([base $inst]) kind_ w l nf rows
    if {$rows > 1} { return [expr {$kind eq "G" ? "G$row" : "${kind}_$row"}] }
    if {$nf == 1 || $kind eq "G"} { return [string index $kind 0] }
    return $kind
}
# stripe columns: {x odd {y of each row}}
proc stripes {inst} {
    lassign $::device([base $inst]) kind w l nf rows
    set name [instname $inst]
    lassign [at $name [pinname $inst D0 0]] x0
    lassign [at $name [pinname $inst S1 0]] x1
    set ys {}
    for {set r 0} {$r < $rows} {incr r} { lappend ys [lindex [at $name [pinname $inst D0 $r]] 1] }
    set out {}
    for {set k 0} {$k <= $nf} {incr k} { lappend out [list [expr {$x0 + $k*($x1-$x0)}] [expr {$k % 2}] $ys] }
    return $out
}
# one metal2 wire down each stripe column, with a via on every row
proc drop {x ys ytrack net} {
    foreach y $ys {
        rect metal1 [expr {$x-0.13}] [expr {$y-0.30}] [expr {$x+0.13}] [expr {$y+0.10}]
        rect via1 [expr {$x-0.1}] [expr {$y-0.2}] [expr {$x+0.1}] $y
    }
    vwire metal2 $x [expr {[tcl::mathfunc::max {*}$ys]-0.1}] $ytrack
    cut via2 $x $ytrack
    track $net $ytrack $x
}
proc gateup {inst ytrack net} {
    set rows [lindex $::device([base $inst]) 4]
    for {set r 0} {$r < $rows} {incr r} {
        lassign [at [instname $inst] [pinname $inst G $r]] x y
        rect metal1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.30}]
        rect via1 [expr {$x-0.1}] [expr {$y+0.05}] [expr {$x+0.1}] [expr {$y+0.25}]
        if {$r == 0} { set ylow $y }
    }
    vwire metal2 $x [expr {$ylow+0.15}] $ytrack
    cut via2 $x $ytrack
    track $net $ytrack $x
}
# ring tap beside the lower left corner, clear of the first stripe
proc tap {inst ytrack net} {
    lassign [lindex [stripes $inst] 0] x0
    lassign [at [instname $inst] B] xb yb
    set x [expr {$x0 - 0.65}]
    rect metal1 [expr {$x0-0.85}] [expr {$yb-0.08}] [expr {$x0-0.32}] [expr {$yb+0.28}]
    rect via1 [expr {$x-0.1}] $yb [expr {$x+0.1}] [expr {$yb+0.2}]
    vwire metal2 $x [expr {$yb+0.1}] $ytrack
    cut via2 $x $ytrack
    track $net $ytrack $x
}

# capacitor plates: the bottom plate by a metal5 tab on the left, the top plate by TopMetal1
# off the plate on the right, each down a metal4 wire to its track
proc plates {name top bottom ytop ybottom} {
    lassign [bbox $name] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set x [expr {$x1 - 0.6}]
    rect metal5 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x1 + 0.1}] [expr {$y + 0.5}]
    cut via4 $x $y
    vwire metal4 $x $y $ybottom
    cut via3 $x $ybottom
    track $bottom $ybottom $x

    set x [expr {$x2 + 1.5}]
    rect metal6 [expr {($x1 + $x2) / 2}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    cut via4 $x $y
    vwire metal4 $x $y $ytop
    cut via3 $x $ytop
    track $top $ytop $x
}

# placement: below each row a channel of source, drain and tap tracks, above it one of gate tracks
set pitch 0.7
set y 0
foreach row $rows {
    set lower {}
    set upper {}
    foreach inst $row {
        lassign $device([base $inst]) kind w l nf rows drain gate source body
        lappend lower $drain $source $body
        lappend upper $gate
    }
    set lower [lsort -unique $lower]
    set upper [lsort -unique $upper]
    set ybase [expr {$y + 0.6 + [llength $lower] * $pitch + 1.2}]

    set x 0
    set top $ybase
    foreach inst $row {
        lassign [place $inst $x $ybase] x1 y1 x2 y2
        set x [expr {$x2 + 1.6}]
        set top [expr {max($top, $y2)}]
    }
    set ygate [expr {$top + 0.8}]
    foreach inst $row {
        lassign $device([base $inst]) kind w l nf rows drain gate source body
        foreach stripe [stripes $inst] {
            lassign $stripe xs odd ys
            set net [expr {$odd ? $source : $drain}]
            drop $xs $ys [expr {$y + 0.6 + [lsearch $lower $net] * $pitch}] $net
        }
        tap $inst [expr {$y + 0.6 + [lsearch $lower $body] * $pitch}] $body
        gateup $inst [expr {$ygate + [lsearch $upper $gate] * $pitch}] $gate
    }
    set y [expr {$ygate + [llength $upper] * $pitch + 0.4}]
}

# capacitor row, with its channel below
set nets [lsort -unique [concat {*}[lmap {name size units top bottom} $capacitors {list $top $bottom}]]]
set ybase [expr {$y + 0.6 + [llength $nets] * $pitch + 2.0}]
set x 2.0
foreach {name size units top bottom} $capacitors {
    for {set k 1} {$k <= $units} {incr k} {
        box [grid $x]um [grid $ybase]um [grid $x]um [grid $ybase]um
        magic::gencell sg13g2::cap_cmim ${name}_$k w $size l $size
        lassign [bbox ${name}_$k] x1 y1 x2 y2
        plates ${name}_$k $top $bottom [expr {$y + 0.6 + [lsearch $nets $top] * $pitch}] \
            [expr {$y + 0.6 + [lsearch $nets $bottom] * $pitch}]
        set x [expr {$x2 + 6.0}]
    }
}

# spine: one metal4 column a net, left of the rows, joining its tracks
set names [lsort [dict keys $tracks]]
foreach net $names {
    set xspine [expr {-2.0 - [lsearch $names $net] * 0.8}]
    set ys {}
    foreach point [dict get $tracks $net] {
        lassign $point yt xt
        dict lappend reach $yt $xt
    }
    dict for {yt xs} $reach {
        hwire metal3 $yt $xspine [tcl::mathfunc::max {*}$xs]
        cut via3 $xspine $yt
        lappend ys $yt
    }
    unset reach
    # at least 0.5 um of spine, for the metal4 area rule
    set ylow [tcl::mathfunc::min {*}$ys]
    vwire metal4 $xspine $ylow [tcl::mathfunc::max [expr {$ylow + 0.5}] {*}$ys]
    set spine($net) [list $xspine [tcl::mathfunc::min {*}$ys]]
}

# ports, labelled on their spines
foreach net {VDD VSS IN FB OUT POR VFB VWELL BOOSTN CASN BOOSTP CASP IB_CSA VBPF VBP4 VBP4F} {
    lassign $spine($net) xs ys
    box [grid $xs]um [grid $ys]um [grid $xs]um [grid $ys]um
    label $net c metal4
    port make
}

save csa
gds write csa.gds
quit -noprompt
