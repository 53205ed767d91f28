# allpass_inv core layout

# Sizes follow xschem/mi_ota.sch, mi_ota_fol.sch, pseudo_res.sch and ap_cap.sch: {W L fingers}, W per finger.
# A device of more fingers is one generator cell; netgen merges its fingers.
set size(pair)       {10 0.5 4}   ;# MP1_x, MP2_x units: W 40
set size(degen)      {10 0.5 2}   ;# MD1, MD2: W 20
set size(clamp)      {0.42 4 1}   ;# MHP, MHN
set size(clamp_out)  {4 1 1}      ;# MHO
set size(tail)       {20 10 2}    ;# MB, MT1, MT2: W 40
set size(hold_inv_p) {1 0.35 1}   ;# MIP
set size(hold_inv_n) {1 0.35 1}   ;# MIN
set size(pseudo)     {1.68 4 1}   ;# pseudo_res M1, M2
set size(cdiv)       {22 22}      ;# C1 to C4
set size(cap)        {32 32}      ;# ap_cap units
set cap_units 13
set cap_columns 7

# Mirrors, the only difference between the OTAs: {mi_ota mi_ota_fol}.
# An output device repeats its input device's finger; the gain is a finger count.
set mirror(nbot_in)  {{20 8 2} {20 4 1}}   ;# MNA1, MNB1: W 40; W 20
set mirror(nbot_out) {{20 8 2} {20 4 3}}   ;# MNO1, MNC1: W 40; W 60
set mirror(ntop_in)  {{20 2 8} {20 1 4}}   ;# MNA2, MNB2: W 160; W 80
set mirror(ntop_out) {{20 2 8} {20 1 12}}  ;# MNO2, MNC2: W 160; W 240
set mirror(pbot)     {{16 8 4} {16 8 12}}  ;# MPA1, MPO1: W 64; W 192
# MPA2, MPO2 as two units each, because a 40 um finger puts p-diffusion
# more than 15 um from its taps (LU.3)
set mirror(ptop)     {{20 4 8} {20 4 24}}  ;# W 160; W 480 a unit

# Routing pitch: met3 tracks, met2 stubs and trunks
set pitch 0.7
set margin 1.0
set gap 1.4

# ---- drawing helpers ----

proc g {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# via1 on a vertical (v) or horizontal (h) metal1 strip
proc via1 {x y dir} {
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ---- device cells ----
# Each cell records its extent and terminals {role x y kind dir}: sources and drains
# leave upwards on metal2, gates and the bulk ring downwards.

proc mos_cell {cell device spec} {
    lassign $spec w l nf
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    load $cell
    set p [dict merge [sky130::${device}_defaults] [list w $w l $l nf $nf m 1 guard 1 viagb 100]]
    sky130::${device}_draw $p
    set pch [string match *pfet* $device]
    set gpc [expr {$pch ? 0.32 : 0.275}]
    set out [expr {$pch ? 0.265 : 0.3}]
    set dx [expr {$l + 0.29}]
    set gx [expr {$nf * $dx + 1.14}]
    set gy [expr {$w + 2 * $gpc + 1.02}]

    # Widen the gate contacts to metal1's least area.
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {-$nf * $dx / 2 + ($k + 0.5) * $dx}]
        foreach y [list [expr {$w / 2 + $gpc}] [expr {-$w / 2 - $gpc}]] {
            rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }

    set terms {}
    for {set j 0} {$j <= $nf} {incr j} {
        set role [expr {$j % 2 ? "s" : "d"}]
        lappend terms [list $role [expr {-$nf * $dx / 2 + $j * $dx}] [expr {$w / 2 - 0.18}] v up]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend terms [list g [expr {-$nf * $dx / 2 + ($k + 0.5) * $dx}] [expr {-$w / 2 - $gpc}] h down]
    }
    lappend terms [list b [expr {-$gx / 2 + 0.25}] [expr {-$gy / 2}] h down]
    set hx [expr {$gx / 2 + $out}]
    set hy [expr {$gy / 2 + $out}]
    set ::geo($cell) [dict create ext [list -$hx -$hy $hx $hy] terms $terms]
}

# MIM unit: metal4 tab from the top plate and a metal3 tab from the bottom plate,
# both brought down to metal2 below the plate
proc cap_cell {cell spec} {
    lassign $spec w l
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    load $cell
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    set xt [expr {-$w / 4.0}]
    set xb [expr {$w / 4.0}]
    # Unrelated metal3 keeps 1.34 um from the MIM (capm.11).
    set y3 [expr {-$l / 2.0 - 1.6}]
    set y2 [expr {-$l / 2.0 - 2.1}]
    rect m4 [expr {$xt - 0.2}] [expr {-$l / 2.0 + 0.2}] [expr {$xt + 0.2}] [expr {$y3 - 0.165}]
    via3 $xt $y3
    rect m3 [expr {$xt - 0.21}] $y2 [expr {$xt + 0.21}] $y3
    via2 $xt $y2
    rect m3 [expr {$xb - 0.21}] $y2 [expr {$xb + 0.21}] [expr {-$l / 2.0}]
    via2 $xb $y2
    set hx [expr {$w / 2.0 + 0.93}]
    set ::geo($cell) [dict create ext [list -$hx [expr {$y2 - 0.25}] $hx [expr {$l / 2.0 + 0.6}]] \
        terms [list [list top $xt $y2 m2 down] [list bot $xb $y2 m2 down]]]
}

# ---- rows and channels ----
# A block is rows of cells, bottom up. Below each row runs a channel of metal3 tracks:
# its lower tracks take the row below's upward terminals, its upper tracks the row
# above's downward ones, so stubs of the two groups never meet. A net on more than
# one track, or a port, gets a metal2 trunk left of the rows. Tracks and trunks follow
# order, where * stands for the other nets, so that quiet nets lie beside the bulks.

proc ordered {nets order} {
    set rest [lsort [lmap net $nets {expr {[lsearch -exact $order $net] < 0 ? $net : [continue]}}]]
    set result {}
    foreach net $order {
        if {$net eq "*"} {
            lappend result {*}$rest
        } elseif {[lsearch -exact $nets $net] >= 0} {
            lappend result $net
        }
    }
    return $result
}

proc build_block {cell rows ports order} {
    global pitch margin gap
    load $cell
    set nrows [llength $rows]

    # place cells along each row
    set r 0
    set xmax 0
    foreach row $rows {
        set cursor 0.0
        set height 0
        set placed($r) {}
        foreach item $row {
            lassign $item inst cname nets
            lassign [dict get $::geo($cname) ext] ex1 ey1 ex2 ey2
            set cx [expr {$cursor - $ex1}]
            set cursor [expr {$cx + $ex2 + $gap}]
            set height [expr {max($height, $ey2 - $ey1)}]
            lappend placed($r) [list $inst $cname $nets $cx]
        }
        set xmax [expr {max($xmax, $cursor - $gap)}]
        set rowh($r) $height
        incr r
    }

    # sort terminals into channels
    for {set c 0} {$c <= $nrows} {incr c} {
        set group($c,up) {}
        set group($c,down) {}
    }
    for {set r 0} {$r < $nrows} {incr r} {
        foreach p $placed($r) {
            lassign $p inst cname nets cx
            lassign [dict get $::geo($cname) ext] ex1 ey1 ex2 ey2
            foreach t [dict get $::geo($cname) terms] {
                lassign $t role tx ty kind dir
                if {![dict exists $nets $role]} {error "$inst: no net for $role"}
                set net [dict get $nets $role]
                set c [expr {$dir eq "up" ? $r + 1 : $r}]
                lappend terms($r) [list $net [expr {$cx + $tx}] [expr {$ty - $ey1}] $kind $c $dir]
                if {[lsearch -exact $group($c,$dir) $net] < 0} {lappend group($c,$dir) $net}
            }
        }
    }

    # stack channels and rows
    set y 0.0
    for {set c 0} {$c <= $nrows} {incr c} {
        set n 0
        foreach dir {up down} {
            foreach net [ordered $group($c,$dir) $order] {
                set track($c,$dir,$net) [expr {$y + $margin + $n * $pitch}]
                lappend tracks($net) [list $c $dir]
                incr n
            }
        }
        set y [expr {$y + 2 * $margin + max(0, $n - 1) * $pitch}]
        if {$c < $nrows} {
            set rowy($c) $y
            set y [expr {$y + $rowh($c)}]
        }
    }
    set ytop $y

    # trunks
    set trunk_nets {}
    foreach net [ordered [array names tracks] $order] {
        if {[lsearch -exact $ports $net] >= 0 || [llength $tracks($net)] > 1} {lappend trunk_nets $net}
    }
    set k 0
    foreach net $trunk_nets {
        set trunkx($net) [expr {-1.5 - $k * $pitch}]
        incr k
    }
    set xmin [expr {-1.5 - $k * $pitch}]
    set ybot -1.0

    # instances
    for {set r 0} {$r < $nrows} {incr r} {
        foreach p $placed($r) {
            lassign $p inst cname nets cx
            lassign [dict get $::geo($cname) ext] ex1 ey1 ex2 ey2
            box values 0 0 0 0
            set origin($inst) [list [g $cx] [g [expr {$rowy($r) - $ey1}]]]
            getcell $cname child 0 0 parent [g $cx]um [g [expr {$rowy($r) - $ey1}]]um
            identify $inst
        }
    }
    select clear

    # stubs from terminals to tracks
    for {set r 0} {$r < $nrows} {incr r} {
        foreach t $terms($r) {
            lassign $t net x ty kind c dir
            set y [expr {$rowy($r) + $ty}]
            set yt $track($c,$dir,$net)
            if {$kind ne "m2"} {via1 $x $y $kind}
            rect m2 [expr {$x - 0.14}] [expr {min($y, $yt) - 0.18}] [expr {$x + 0.14}] [expr {max($y, $yt) + 0.18}]
            via2 $x $yt
            lappend span($c,$dir,$net) $x
        }
    }

    # tracks, extended to their trunk
    foreach key [array names span] {
        lassign [split $key ,] c dir net
        set xs [lsort -real $span($key)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        set yt $track($c,$dir,$net)
        if {[info exists trunkx($net)]} {
            set x1 $trunkx($net)
            via2 $x1 $yt
            lappend trunky($net) $yt
        }
        rect m3 [expr {$x1 - 0.19}] [expr {$yt - 0.165}] [expr {$x2 + 0.19}] [expr {$yt + 0.165}]
    }
    foreach net $trunk_nets {
        set ys [lsort -real $trunky($net)]
        set y1 [lindex $ys 0]
        if {[lsearch -exact $ports $net] >= 0} {set y1 $ybot}
        rect m2 [expr {$trunkx($net) - 0.14}] [expr {$y1 - 0.19}] [expr {$trunkx($net) + 0.14}] [expr {[lindex $ys end] + 0.19}]
    }

    # labels: ports at their trunk's foot, other nets on a track
    set index 1
    foreach net $ports {
        set x $trunkx($net)
        box values [g [expr {$x - 0.14}]]um [g [expr {$ybot - 0.19}]]um [g [expr {$x + 0.14}]]um [g [expr {$ybot + 0.2}]]um
        label $net c m2
        port make $index
        incr index
    }
    foreach key [array names span] {
        lassign [split $key ,] c dir net
        if {[lsearch -exact $ports $net] >= 0 || [info exists labelled($net)]} continue
        set x [lindex $span($key) 0]
        set yt $track($c,$dir,$net)
        set labelled($net) [list [expr {$x - 0.19}] [expr {$yt - 0.165}] [expr {$x + 0.19}] [expr {$yt + 0.165}]]
        box values {*}[lmap v $labelled($net) {format %sum [g $v]}]
        label $net c m3
    }

    # ports seen from the level above: the foot of each trunk
    set pterms {}
    foreach net $ports {
        lappend pterms [list $net $trunkx($net) [expr {$ybot + 0.1}] m2 down]
    }
    set ::geo($cell) [dict create ext [list [expr {$xmin - 0.5}] [expr {$ybot - 0.2}] $xmax $ytop] \
        terms $pterms trunkx [array get trunkx] ybot $ybot labels [array get labelled] \
        origins [array get origin]]
}

# ---- device cells ----

mos_cell pair_unit    sky130_fd_pr__pfet_01v8_lvt $size(pair)
mos_cell degen        sky130_fd_pr__pfet_01v8_lvt $size(degen)
mos_cell clamp        sky130_fd_pr__pfet_01v8_lvt $size(clamp)
mos_cell clamp_out    sky130_fd_pr__pfet_01v8_lvt $size(clamp_out)
mos_cell tail         sky130_fd_pr__pfet_01v8_lvt $size(tail)
mos_cell hold_inv_p   sky130_fd_pr__pfet_01v8_lvt $size(hold_inv_p)
mos_cell hold_inv_n   sky130_fd_pr__nfet_01v8_lvt $size(hold_inv_n)
mos_cell pseudo       sky130_fd_pr__nfet_01v8_lvt $size(pseudo)
cap_cell cdiv $size(cdiv)
cap_cell cap_unit $size(cap)

# ---- mi_ota and mi_ota_fol ----

proc mos {inst cell d g s b} {return [list $inst $cell [dict create d $d g $g s $s b $b]]}
proc cap {inst cell top bot} {return [list $inst $cell [dict create top $top bot $bot]]}

# Divider capacitors: the two sides interleaved, top plates on the bulks
set row_caps [list \
    [cap c1 cdiv bp inp1] [cap c3 cdiv bn inn1] [cap c4 cdiv bn inn2] [cap c2 cdiv bp inp2]]

# Input pair: common centroid A B B A B A A B in one row of well islands, dummies at the ends
set row_pair [list \
    [mos mhp clamp bp pu_b vcm bp] [mos md1 degen sm vss sp bp] \
    [mos dummy1 pair_unit vdd vdd vdd vdd] \
    [mos mp1_1 pair_unit dp_string1 vb sp bp] \
    [mos mp2_1 pair_unit dn_string1 vb sn bn] \
    [mos mp2_2 pair_unit dn vb dn_string1 bn] \
    [mos mp1_2 pair_unit dp vb dp_string1 bp] \
    [mos mp2_3 pair_unit dn_string2 vb sn bn] \
    [mos mp1_3 pair_unit dp_string2 vb sp bp] \
    [mos mp1_4 pair_unit dp vb dp_string2 bp] \
    [mos mp2_4 pair_unit dn vb dn_string2 bn] \
    [mos dummy2 pair_unit vdd vdd vdd vdd] \
    [mos md2 degen sm vss sn bn] [mos mhn clamp bn pu_b vcm bn]]

# Pseudo-resistors beside the pair, each two devices in anti-parallel
set row_pseudo [list \
    [mos mr1a pseudo rp1 bp bp vss] [mos mr1b pseudo bp rp1 rp1 vss] \
    [mos mr2a pseudo rp2 bp bp vss] [mos mr2b pseudo bp rp2 rp2 vss] \
    [mos mr3a pseudo rn1 bn bn vss] [mos mr3b pseudo bn rn1 rn1 vss] \
    [mos mr4a pseudo rn2 bn bn vss] [mos mr4b pseudo bn rn2 rn2 vss] \
    [mos min hold_inv_n pu_b pu vss vss]]

set row_tail [list \
    [mos mt1 tail sp ibias vdd vdd] [mos mb tail ibias ibias vdd vdd] [mos mt2 tail sn ibias vdd vdd] \
    [mos mip hold_inv_p pu_b pu vdd vdd] \
    [mos mho clamp_out out pu_b vcm vdd]]

foreach ota {mi_ota mi_ota_fol} k {0 1} {
    foreach role {nbot_in nbot_out ntop_in ntop_out pbot ptop} {
        set device [expr {[string index $role 0] eq "n" ? "nfet" : "pfet"}]
        mos_cell ${ota}_$role sky130_fd_pr__${device}_01v8_lvt [lindex $mirror($role) $k]
    }
    set m ${ota}_
    set row_nmirror_a [list \
        [mos mna1 ${m}nbot_in ma dp vss vss] [mos mna2 ${m}ntop_in dp dp ma vss] \
        [mos mno1 ${m}nbot_out mo dp vss vss] [mos mno2 ${m}ntop_out out dp mo vss]]
    set row_nmirror_b [list \
        [mos mnb1 ${m}nbot_in mb dn vss vss] [mos mnb2 ${m}ntop_in dn dn mb vss] \
        [mos mnc1 ${m}nbot_out mc dn vss vss] [mos mnc2 ${m}ntop_out pd dn mc vss]]
    set row_pmirror_a [list [mos mpa1 ${m}pbot pm pd vdd vdd] [mos mpo1 ${m}pbot po pd vdd vdd]]
    set row_pmirror_b [list [mos mpa2a ${m}ptop pd pd pm vdd] [mos mpo2a ${m}ptop out pd po vdd]]
    set row_pmirror_c [list [mos mpo2b ${m}ptop out pd po vdd] [mos mpa2b ${m}ptop pd pd pm vdd]]

    build_block $ota \
        [list $row_caps $row_pair $row_pseudo $row_nmirror_a $row_nmirror_b $row_tail $row_pmirror_a $row_pmirror_b $row_pmirror_c] \
        {inp1 inp2 inn1 inn2 rp1 rp2 rn1 rn2 out ibias vb vcm pu vdd vss} \
        {inp1 rp1 bp rp2 inp2 vss vdd * vb vcm inn1 rn1 bn rn2 inn2}
}

# ---- allpass_inv ----

set ota_int [list xint mi_ota [dict create inp1 vcm inp2 vcm inn1 in inn2 fb rp1 vcm rp2 vcm rn1 in rn2 fb \
    out x ibias ib_int vb vb vcm vcm pu pu vdd vdd vss vss]]
set ota_fol [list xfol mi_ota_fol [dict create inp1 x inp2 in inn1 fb inn2 vss rp1 x rp2 in rn1 fb rn2 vcm \
    out out ibias ib_fol vb vb vcm vcm pu pu vdd vdd vss vss]]
set rows [list [list $ota_int $ota_fol]]
set row {}
for {set i 1} {$i <= $cap_units} {incr i} {
    lappend row [cap xc$i cap_unit x vss]
    if {[llength $row] == $cap_columns || $i == $cap_units} {
        lappend rows $row
        set row {}
    }
}
set ports {in out fb vcm vb pu ib_int ib_fol vdd vss}
build_block allpass_inv $rows $ports {vss x vcm *}

# Substrate guard ring around the core, tied to vss at the vss trunk
load allpass_inv
lassign [dict get $geo(allpass_inv) ext] x1 y1 x2 y2
set x1 [expr {$x1 - 2.0}]
set y1 [expr {$y1 - 2.0}]
set x2 [expr {$x2 + 2.0}]
set y2 [expr {$y2 + 2.0}]
box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
sky130::guard_ring_draw psc psd
rect m1 [expr {$x1 + 0.3}] [expr {$y1 - 0.145}] [expr {$x2 - 0.3}] [expr {$y1 + 0.145}]
rect mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
set vssx [dict get [dict get $geo(allpass_inv) trunkx] vss]
set ybot [dict get $geo(allpass_inv) ybot]
rect m2 [expr {$vssx - 0.14}] [expr {$y1 - 0.18}] [expr {$vssx + 0.14}] $ybot
via1 $vssx $y1 h

# Label the bulks in the top cell, so that they can be probed in a flattened netlist.
foreach {inst ota} {xint mi_ota xfol mi_ota_fol} {
    set inner [dict get $geo($ota) labels]
    lassign [dict get [dict get $geo(allpass_inv) origins] $inst] ox oy
    foreach net {bp bn} {
        lassign [dict get $inner $net] bx1 by1 bx2 by2
        rect m3 [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]
        label ${inst}_$net c m3
    }
}

# ---- write ----
select top cell
drc catchup
drc check
drc catchup
drc count total
if {[info exists env(DRC_REPORT)]} {
    foreach {why boxes} [drc listall why] {puts "drc: [llength $boxes] $why"; foreach b [lrange $boxes 0 40] {puts "  [lmap v $b {expr {$v * 0.005}}]"}}
}
gds write allpass_inv.gds
writeall force
quit -noprompt
