# ============================================================================
# kpc_comp.tcl    sampled comparator layout from the kit generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kpc_comp.tcl

set out build/gds/kpc_comp.gds
set stdgds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {w 0.3}} { rect $layer $x0 [expr {$y - $w/2}] $x1 [expr {$y + $w/2}] }
proc vwire {layer x y0 y1 {w 0.3}} { rect $layer [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }

# a square contact with its two metals; the wires around it give the rest
# of the enclosure
proc via {type x y {size 0.2}} {
    set h [expr {$size / 2}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# The generators call Magic's own label and port commands, so no procedure
# here may take those names.
proc pinlabel {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
# A device is placed by its lower-left corner, and its D, S and G label
# points are kept in pin(NAME,TERM). The gate contact is on top only, so the
# source and drain strips are free below.
array set pin {}
array set shape {}

proc device {name type x y w l} {
    global pin shape
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l $l nf 1 m 1 botc 0
    select cell $name
    set bb [box values]
    set def [instance list celldef $name]
    if {![info exists shape($def)]} {
        load $def
        select top cell
        set cb [box values]
        set points {}
        foreach term {D S G} {
            findlabel $term
            lappend points [lindex [box values] 0] [lindex [box values] 1]
        }
        set shape($def) [list $cb $points]
        load kpc_comp
    }
    lassign $shape($def) cb points
    set dx [expr {[lindex $bb 0] - [lindex $cb 0]}]
    set dy [expr {[lindex $bb 1] - [lindex $cb 1]}]
    foreach term {D S G} {px py} $points {
        set pin($name,$term) [list [expr {$px + $dx}] [expr {$py + $dy}]]
    }
    set pin($name,box) $bb
    return [lindex $bb 2]
}

# devices left to right, each entry name type w l; returns the right edge
proc row {x y gap entries} {
    foreach {name type w l} $entries {
        set x [expr {[device $name $type $x $y $w $l] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc top {names} {
    global pin
    set y -1e9
    foreach name $names { set y [expr {max($y, [lindex $pin($name,box) 3])}] }
    return $y
}

# ---------------------------------------------------------------------------
# channels and trunks
# ---------------------------------------------------------------------------
# A channel is a band of Metal3 tracks between two rows. The row below
# raises its gates into the lower part (u), the row above drops its sources
# and drains on Metal2 into the upper part (d), so the stubs never meet.
# Trunks are Metal4 columns that join one net's tracks across channels.
# Each side's nets get mirrored neighbours in every channel. The first
# routing, with one top plate beside an output track and latb beside the
# other top plate's trunk, gave 1.4 mV of offset at tt and 2.4 mV at ff_hot.
array set track {}
array set reach {}
set pitch 0.6

proc channel {chan ybot up down} {
    global track pitch
    set y [expr {$ybot + 0.5}]
    foreach net $up {
        set track($chan,$net,u) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.2}]
    foreach net $down {
        set track($chan,$net,d) $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.5}]
}

# Metal2 stub from a pin at (x, y) to its track, with the cut on the track
proc stub {key x y} {
    global track reach
    set ty $track($key)
    if {$ty < $y} {
        vwire metal2 $x [expr {$ty - 0.15}] $y 0.2
    } else {
        vwire metal2 $x $y [expr {$ty + 0.15}] 0.2
    }
    via via2 $x $ty
    lappend reach($key) $x
}

proc hook {chan part net dev term} {
    global pin
    lassign $pin($dev,$term) x y
    stub $chan,$net,$part $x $y
}

# a Metal1 point (tap strip or cell pin) raised to Metal2 first
proc hook1 {chan part net x y} {
    via via1 $x $y
    vwire metal2 $x [expr {$y - 0.15}] [expr {$y + 0.15}] 0.2
    stub $chan,$net,$part $x $y
}

proc trunk {net x} {
    global track reach
    set ys {}
    foreach key [array names track *,$net,*] {
        via via3 $x $track($key)
        lappend reach($key) $x
        lappend ys $track($key)
    }
    set ys [lsort -real $ys]
    vwire metal4 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]
    return [list [lindex $ys 0] [lindex $ys end]]
}

proc tracks {} {
    global track reach
    foreach key [array names reach] {
        set xs [lsort -real $reach($key)]
        set x0 [expr {[lindex $xs 0] - 0.15}]
        set x1 [expr {max([lindex $xs end] + 0.15, $x0 + 0.6)}]
        hwire metal3 $track($key) $x0 $x1
    }
}

# tap strip: diffusion and contacts under Metal1
proc strip {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect ${type}c [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# ---------------------------------------------------------------------------
# start
# ---------------------------------------------------------------------------
drc off
gds readonly true
gds read $stdgds
cellname create kpc_comp
load kpc_comp

# ---------------------------------------------------------------------------
# hv switches and their channels
# ---------------------------------------------------------------------------
# S_S (4 um long) and S_2 of each side; the four hv PMOS share one VDDH
# well in the middle.
set xl 0.0
set yh [channel H0 1.0 {VSS} {VCM VTH RE WE bpb bpa}]

set x [row $xl $yh 1.0 {
    XMSNA sg13_hv_nmos 0.5 4
    XM2NA sg13_hv_nmos 0.5 1
}]
set xw0 [expr {$x + 1.0}]
set x [row [expr {$xw0 + 0.6}] $yh 0.8 {
    XMSPA sg13_hv_pmos 0.5 4
    XM2PA sg13_hv_pmos 0.5 1
    XM2PB sg13_hv_pmos 0.5 1
    XMSPB sg13_hv_pmos 0.5 4
}]
set xw1 [expr {$x + 0.6}]
set xr [row [expr {$xw1 + 1.0}] $yh 1.0 {
    XM2NB sg13_hv_nmos 0.5 1
    XMSNB sg13_hv_nmos 0.5 4
}]
set xmid [expr {($xl + $xr) / 2}]
strip ptap $xl 0 $xr 1.0

set yt [expr {[top {XMSPA XMSNA}] + 0.8}]
rect nwell $xw0 [expr {$yh - 0.2}] $xw1 [expr {$yt + 1.7}]
strip hvntap [expr {$xw0 + 0.7}] $yt [expr {$xw1 - 0.7}] [expr {$yt + 1.0}]
set ycap [channel H1 [expr {$yt + 1.3}] {PHIS PHISB S2 S2B VDDH} {}]

foreach {dev d s g} {
    XMSNA bpa WE  PHIS   XMSPA bpa WE  PHISB
    XM2NA bpa VTH S2     XM2PA bpa VTH S2B
    XMSNB bpb RE  PHIS   XMSPB bpb RE  PHISB
    XM2NB bpb VCM S2     XM2PB bpb VCM S2B
} {
    hook H0 d $d $dev D
    hook H0 d $s $dev S
    hook H1 u $g $dev G
}
hook1 H0 u VSS [expr {$xl + 0.5}] 0.5
hook1 H1 u VDDH $xmid [expr {$yt + 0.5}]

# ---------------------------------------------------------------------------
# sampling capacitors, top plates toward the latch
# ---------------------------------------------------------------------------
# The 18.2 um plates come out 19.4 um wide from the generator. Each bottom
# plate runs down on Metal5 to its switches; each top plate leaves on
# TopMetal1 on the latch side and drops to a Metal4 trunk.
set capw 19.4
set xca [expr {$xmid - 0.6 - $capw}]
set xcb [expr {$xmid + 0.6}]
foreach {name x0} [list XCSA $xca XCSB $xcb] {
    box [um $x0] [um $ycap] [um $x0] [um $ycap]
    magic::gencell sg13g2::cap_cmim $name w 18.2 l 18.2
}
set ycapt [expr {$ycap + $capw}]

foreach {net x} [list bpa [expr {$xca + 1.0}] bpb [expr {$xcb + $capw - 1.0}]] {
    set ty $track(H0,$net,d)
    vwire metal5 $x [expr {$ty - 0.3}] [expr {$ycap + 2.0}] 0.6
    rect metal4 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
    via via4 $x $ty
    via via3 $x $ty
    lappend reach(H0,$net,d) $x
}

set xtpa [expr {$xmid - 12.75}]
set xtpb [expr {$xmid + 12.75}]
set ytp [expr {$ycapt + 1.6}]
foreach x [list $xtpa $xtpb] {
    vwire metal6 $x [expr {$ycapt - 2.0}] [expr {$ytp + 0.82}] 1.64
    rect metal5 [expr {$x - 0.6}] [expr {$ytp - 0.6}] [expr {$x + 0.6}] [expr {$ytp + 0.6}]
    via via5 $x $ytp 0.62
    rect metal4 [expr {$x - 0.25}] [expr {$ytp - 0.25}] [expr {$x + 0.25}] [expr {$ytp + 0.25}]
    via via4 $x $ytp
}

# ---------------------------------------------------------------------------
# NMOS row: top-plate reset and clamps, latch, precharge
# ---------------------------------------------------------------------------
set yn [channel N0 [expr {$ycapt + 3.0}] {} {VDD xb outb VSS outa xa VLCM tpa tpb}]
set xn0 [expr {$xmid - 12.175}]
set xn1 [row $xn0 $yn 0.8 {
    XMCA  sg13_lv_nmos 2 0.5
    XMRA  sg13_lv_nmos 1 0.13
    XM5A1 sg13_lv_nmos 4 1
    XM5A2 sg13_lv_nmos 4 1
    XMPXA sg13_lv_nmos 1 0.13
    XMPOA sg13_lv_nmos 1 0.13
    XMEQ  sg13_lv_nmos 1 0.13
    XMPOB sg13_lv_nmos 1 0.13
    XMPXB sg13_lv_nmos 1 0.13
    XM5B1 sg13_lv_nmos 4 1
    XM5B2 sg13_lv_nmos 4 1
    XMRB  sg13_lv_nmos 1 0.13
    XMCB  sg13_lv_nmos 2 0.5
}]
set yt [expr {[top {XM5A1 XMCA XMRA}] + 0.6}]
strip ptap $xn0 $yt $xn1 [expr {$yt + 1.0}]
set yp [channel N1 [expr {$yt + 1.3}] {VSS outb rstb outa VLCM RSTT} \
    {VSS xb outb tail outa xa VDD tpa tpb}]

foreach {dev d s g} {
    XMCA  VDD  tpa  VLCM   XMCB  VDD  tpb  VLCM
    XMRA  tpa  VLCM RSTT   XMRB  tpb  VLCM RSTT
    XM5A1 outa VSS  outb   XM5B1 outb VSS  outa
    XM5A2 outa VSS  outb   XM5B2 outb VSS  outa
    XMPXA xa   VSS  rstb   XMPXB xb   VSS  rstb
    XMPOA outa VSS  rstb   XMPOB outb VSS  rstb
    XMEQ  outa outb rstb
} {
    hook N0 d $d $dev D
    hook N0 d $s $dev S
    hook N1 u $g $dev G
}
hook1 N1 u VSS [expr {[lindex $pin(XMRA,box) 2] + 0.4}] [expr {$yt + 0.5}]

# ---------------------------------------------------------------------------
# PMOS row: clamps, latch, common-centroid input pair, tail
# ---------------------------------------------------------------------------
# The row is symmetric about the tail device, with the input pair ABBA ABBA
# around it between two dummies tied to VDD.
set xp0 [expr {$xmid - 20.2}]
set xp1 [row $xp0 $yp 0.3 {
    XMDA  sg13_lv_pmos 2 0.5
    XM3A1 sg13_lv_pmos 4 0.5
    XM3A2 sg13_lv_pmos 4 0.5
    XDUMA sg13_lv_pmos 4 1
    XM1A1 sg13_lv_pmos 4 1
    XM1B1 sg13_lv_pmos 4 1
    XM1B2 sg13_lv_pmos 4 1
    XM1A2 sg13_lv_pmos 4 1
    XMT   sg13_lv_pmos 1 0.5
    XM1A3 sg13_lv_pmos 4 1
    XM1B3 sg13_lv_pmos 4 1
    XM1B4 sg13_lv_pmos 4 1
    XM1A4 sg13_lv_pmos 4 1
    XDUMB sg13_lv_pmos 4 1
    XM3B1 sg13_lv_pmos 4 0.5
    XM3B2 sg13_lv_pmos 4 0.5
    XMDB  sg13_lv_pmos 2 0.5
}]
set yt [expr {[top {XM1A1 XMDA XMT}] + 0.5}]
rect nwell [expr {$xp0 - 0.3}] [expr {$yp - 0.2}] [expr {$xp1 + 0.3}] [expr {$yt + 1.4}]
strip ntap $xp0 $yt $xp1 [expr {$yt + 1.0}]
set ys [channel P1 [expr {$yt + 1.7}] {tpa VDD tpb VLCM outb latb outa} \
    {VSS VDD LATCH latb latd sna outa rstb outb snb TRIP tripb}]

foreach {dev d s g} {
    XMDA  VSS  tpa  VLCM   XMDB  VSS  tpb  VLCM
    XM3A1 outa xa   outb   XM3B1 outb xb   outa
    XM3A2 outa xa   outb   XM3B2 outb xb   outa
    XM1A1 xa   tail tpa    XM1B1 xb   tail tpb
    XM1A2 xa   tail tpa    XM1B2 xb   tail tpb
    XM1A3 xa   tail tpa    XM1B3 xb   tail tpb
    XM1A4 xa   tail tpa    XM1B4 xb   tail tpb
    XDUMA VDD  VDD  VDD    XDUMB VDD  VDD  VDD
    XMT   tail VDD  latb
} {
    hook N1 d $d $dev D
    hook N1 d $s $dev S
    hook P1 u $g $dev G
}
hook1 P1 u VDD [expr {[lindex $pin(XM1A2,box) 2] + 0.15}] [expr {$yt + 0.5}]

# ---------------------------------------------------------------------------
# standard cells: LATCH buffer, precharge delay, SR latch
# ---------------------------------------------------------------------------
# Kit cells abutted in one row; pin points are the centres of their Metal1
# pins, taken from the kit's GDS.
array set cellpin {
    sg13g2_inv_2,A  {0.445 1.685}  sg13g2_inv_2,Y  {1.23 1.685}
    sg13g2_dlygate4sd1_1,A {0.5375 1.685} sg13g2_dlygate4sd1_1,X {3.355 1.245}
    sg13g2_or2_2,A  {0.9625 1.615} sg13g2_or2_2,B  {0.9625 2.505} sg13g2_or2_2,X {1.92 2.81}
    sg13g2_inv_1,A  {0.4675 1.685} sg13g2_inv_1,Y  {0.97 2.5}
    sg13g2_nand2_1,A {1.435 1.685} sg13g2_nand2_1,B {0.475 1.685} sg13g2_nand2_1,Y {0.96 2.3}
}
set yc [expr {$ys + 0.6}]
set xc0 [expr {$xmid - 7.68}]
set x $xc0
foreach {name cell width} {
    XIL  sg13g2_inv_2          1.92
    XDL  sg13g2_dlygate4sd1_1  3.84
    XOR  sg13g2_or2_2          2.88
    XIA  sg13g2_inv_1          1.44
    XNDA sg13g2_nand2_1        1.92
    XNDB sg13g2_nand2_1        1.92
    XIB  sg13g2_inv_1          1.44
} {
    box [um $x] [um $yc] [um $x] [um $yc]
    getcell $cell
    identify $name
    set origin($name) [list $x $cell]
    set x [expr {$x + $width}]
}
set xc1 $x

proc cellhook {net name term} {
    global origin cellpin yc
    lassign $origin($name) x0 cell
    lassign $cellpin($cell,$term) px py
    hook1 P1 d $net [expr {$x0 + $px}] [expr {$yc + $py}]
}

foreach {net name term} {
    LATCH XIL A   latb XIL Y   latb XDL A   latd XDL X
    latb  XOR A   rstb XOR X
    outa  XIA A   sna  XIA Y   outb XIB A   snb  XIB Y
    snb   XNDA A  tripb XNDA B TRIP XNDA Y
    sna   XNDB A  TRIP XNDB B  tripb XNDB Y
} {
    cellhook $net $name $term
}

# B of the OR sits above A on the same column, so it steps aside first
lassign $origin(XOR) x0
set bx [expr {$x0 + 0.9625}]
set by [expr {$yc + 2.505}]
via via1 $bx $by
hwire metal2 $by [expr {$x0 + 0.2}] [expr {$bx + 0.1}] 0.3
stub P1,latd,d [expr {$x0 + 0.3}] $by

# rails: VSS out to the left, VDD out to the right
hwire metal1 $yc [expr {$xc0 - 1.2}] $xc0 0.44
hook1 P1 d VSS [expr {$xc0 - 0.8}] $yc
hwire metal1 [expr {$yc + 3.78}] $xc1 [expr {$xc1 + 1.2}] 0.44
hook1 P1 d VDD [expr {$xc1 + 0.8}] [expr {$yc + 3.78}]

# ---------------------------------------------------------------------------
# trunks, tracks and ports
# ---------------------------------------------------------------------------
set span(VSS)  [trunk VSS  [expr {$xl - 2.0}]]
set span(VLCM) [trunk VLCM [expr {$xl - 1.2}]]
set span(VDD)  [trunk VDD  [expr {$xr + 2.0}]]
# Nets that swing run over their own side's latch devices, and the top
# plates over the dummies, so each top plate sees the same neighbours.
foreach {net dx} {xa -17.2 outa -15.1 latb -0.6 rstb 0.6 outb 15.1 xb 17.2} {
    trunk $net [expr {$xmid + $dx}]
}
foreach {net x} [list tpa $xtpa tpb $xtpb] {
    lassign [trunk $net $x] y0 y1
    vwire metal4 $x [expr {$ytp - 0.25}] $y1
}
tracks

foreach net {VSS VLCM VDD} x [list [expr {$xl - 2.0}] [expr {$xl - 1.2}] [expr {$xr + 2.0}]] {
    pinlabel $net metal4 $x [lindex $span($net) 1]
}
foreach {net key} {
    WE    H0,WE,d     RE    H0,RE,d     VTH   H0,VTH,d    VCM   H0,VCM,d
    PHIS  H1,PHIS,u   PHISB H1,PHISB,u  S2    H1,S2,u     S2B   H1,S2B,u
    VDDH  H1,VDDH,u   RSTT  N1,RSTT,u   LATCH P1,LATCH,d  TRIP  P1,TRIP,d
} {
    pinlabel $net metal3 [expr {[lindex [lsort -real $reach($key)] 0] - 0.1}] $track($key)
}

# inner nets that the benches probe
foreach key {P1,tpa,u P1,tpb,u N1,xa,d N1,xb,d N1,tail,d P1,outa,u P1,outb,u} {
    set net [lindex [split $key ,] 1]
    box [um [expr {[lindex [lsort -real $reach($key)] 0] - 0.1}]] [um $track($key)] \
        [um [expr {[lindex [lsort -real $reach($key)] 0] - 0.1}]] [um $track($key)]
    label $net c metal3
}

# ---------------------------------------------------------------------------
# write
# ---------------------------------------------------------------------------
select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
