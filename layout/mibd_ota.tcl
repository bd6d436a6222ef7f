# mibd_ota layout: the drawn core of habgmc (netlist/mibd_ota.sp), placed and wired by coordinates.
# Run headless from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mibd_ota.tcl
# It writes build/layout/mibd_ota.gds (and the cells' .mag) only. Devices are the kit's own Magic
# generators (sky130::*_draw), each in its own subcell; this script adds only wires, vias and labels.
# Coordinates in um, origin at the centre of the input pair; x < 0 is the P side, x > 0 the N side.
# Wiring: m1 and m2 local, m3 horizontal tracks, m2 drops to them, m4 vertical trunks, m5 the
# capacitor arrays' summing buses.

# ---------------------------------------------------------------- device sizes (netlist/mibd_ota.sp)
set CG_W   16.7   ;# C_G unit, cap_mim_m3_1 16.7 x 16.7 um (~0.57 pF)
set CB_W   15.2   ;# C_B unit, 15.2 x 15.2 um (~0.47 pF)
set PAIR_W 1.25   ;# pair half: four fingers of 1.25 um (w=5 nf=4), l 2
set PAIR_L 2.0
set PAIR_NF 4
set PR_W   0.42   ;# bulk and gate pseudo-resistors, pfet_01v8 0.42/1
set PR_L   1.0
set SW_W   0.42   ;# FSET switch, nfet_g5v0d10v5 0.42/4
set SW_L   4.0
set TA_W 0.5 ; set TA_L 16.0   ;# tail, lower (triode) pfet
set TB_W 2.0 ; set TB_L 4.0    ;# tail, upper pfet
set NA_W 1.0 ; set NA_L 20.0   ;# mirror, lower nfet
set NB_W 4.0 ; set NB_L 5.0    ;# mirror, upper nfet
set PA_W 0.5 ; set PA_L 20.0   ;# output source, lower pfet
set PB_W 2.0 ; set PB_L 5.0    ;# output source, upper pfet

# ---------------------------------------------------------------- floor plan (um)
# Generator geometry of a W x W unit, from its origin: m3 plate W + 1.86 wide (x +-(W/2 + 0.93)),
# W + 0.4 high; capm centred 0.73 um left of the origin; the bottom-plate contact an m4 strip at
# W/2 + 0.43 .. W/2 + 0.91.
set COL_PITCH [expr {$CG_W + 1.86 + 1.64}]   ;# capacitor columns: the C_G unit's m3 plate (W + 1.86) and a 1.64 um gap
set COL0      [expr {4.57 + $CG_W / 2.0 + 0.93}]   ;# centre of the inner dummy column: its C_G plate 4.57 um from the centre line
set CAPM_DX  -0.73   ;# generator: capm centred 0.73 um left of the unit's origin
set Y_CB      [expr {19.7 + $CB_W / 2.0}]   ;# C_B row centre: its plate's lower edge at 19.5, clear of the input tracks
set Y_CG      [expr {$Y_CB + $CB_W / 2.0 + 2.4 + $CG_W / 2.0}]   ;# C_G row centre: its plate 2 um above the C_B row's
set BUS_DY_CG 3.0    ;# m5 summing bus above the row centre (clear of the via3 row of each unit)
set BUS_DY_CB 2.0
set Y_A       8.9    ;# bulk pseudo-resistors, input side (A), each above its B device
set Y_I0      11.6   ;# lowest of the six input tracks, 0.8 um pitch
set Y_VPR_T   5.7    ;# pair band's top channel: WN, VPR, WP tracks; WP set 1.05 um above VPR, WN 0.8 below, for equal coupling from VPR to both wells (doc/notes.md)
set Y_WN_T    4.9
set Y_WP_T    6.75
set HALF_PITCH 12.83 ;# pair halves: 10.83 um n-well, 2 um apart
set B_DX      2.5    ;# well-side bulk devices (B) in the pair wells, 2.5 um off the half's centre
set Y_D2_T   -2.8    ;# pair band's bottom channel
set Y_D1_T   -3.6
set Y_GN_T   -4.4
set Y_GP_T   -5.2
set Y_R      -8.5    ;# gate pseudo-resistors and FSET switches
set X_SW     21.0    ;# FSET switch centre, |x|
set X_RGA    14.5    ;# gate chain devices A, B, C, |x|
set X_RGB    10.1
set X_RGC     5.7
set Y_T     -17.5    ;# tail units
set Y_M     -27.5    ;# nfet mirrors
set Y_S     -37.5    ;# output sources
set X_GP_DROP 3.0    ;# m4 descents of the summing nodes, |x|
set X_WP_DROP 1.7
set X_S_DROP 26.0    ;# pair source S down to the tail's S track
set X_VPR    30.0    ;# VPR trunks, |x|
set X_D1    -10.0    ;# D1, D2 down to the mirrors
set X_D2     6.415
set X_VDD   -66.0
set X_OUTP   66.0
set X_OUTN   67.5
set X_VSS   [expr {$COL0 + 5 * $COL_PITCH + $CG_W / 2.0 + 0.93 + 0.82 + 0.25}]    ;# VSS trunks (0.5 um) at both outer edges, |x|: 0.82 um outside the outer C_G plate

set OUT build/layout

# ---------------------------------------------------------------- helpers
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc bx {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# wires of width w between two points on one axis
proc hw {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc sq {layer x y s} { set h [expr {$s/2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias with their metal pads (pad sizes meet the enclosure and minimum-area rules)
proc v1 {x y} { sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26 }
proc v2 {x y} { sq m2 $x $y 0.4;  sq m3 $x $y 0.5;  sq via2 $x $y 0.28 }
proc v3 {x y} { sq m3 $x $y 0.5;  sq m4 $x $y 0.5;  sq via3 $x $y 0.32 }
proc v4 {x y} { sq m4 $x $y 1.3;  sq m5 $x $y 1.6;  sq via4 $x $y 1.18 }
# a label on metal in the top cell; ports get a port index in the schematic's order
set PORTS {VDD VSS I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBP VQ VPR CMC FS}
proc lab {name layer x y} {
    global PORTS
    sq $layer $x $y 0.3
    bx $x $y $x $y
    label $name c $layer
    set i [lsearch $PORTS $name]
    if {$i >= 0} {
        bx $x $y $x $y
        port make [expr {$i + 1}]
        port use signal
    }
}

# ---------------------------------------------------------------- device cells (kit generators)
# dev NAME GEN {params}: draws one device into cell mibd_ota_NAME and records its geometry:
# w, l, nf, gate-bar offset (gpc) and the guard ring's centre line (rx, ry, from FIXED_BBOX).
proc dev {name gen gpc params {extra {}}} {
    global D
    set cell mibd_ota_$name
    load $cell -silent
    box values 0 0 0 0
    set p [sky130::${gen}_defaults]
    foreach {k v} $params { dict set p $k $v }
    sky130::${gen}_draw $p
    if {![catch {property FIXED_BBOX} fb] && [llength $fb] == 4} {
        set D($name,rx) [expr {[lindex $fb 2] * 0.005}]
        set D($name,ry) [expr {[lindex $fb 3] * 0.005}]
    }
    foreach k {w l nf} { if {[dict exists $p $k]} { set D($name,$k) [dict get $p $k] } }
    set D($name,gpc) $gpc
    uplevel #0 $extra
    save $cell
}
# place NAME at (x, y) in the top cell
proc place {name x y} {
    load mibd_ota -silent
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell mibd_ota_$name child 0 0
}
# source/drain stripe k (0 .. nf) x position, gate bar y (top +1, bottom -1), ring side y
proc sdx {name x k} {
    global D
    set p [expr {$D($name,l) + 0.29}]
    return [expr {$x - $D($name,nf) * $p / 2.0 + $k * $p}]
}
proc gy {name y s} { global D; return [expr {$y + $s * ($D($name,w) / 2.0 + $D($name,gpc))}] }
proc ry {name y s} { global D; return [expr {$y + $s * $D($name,ry)}] }

# ---------------------------------------------------------------- tracks
# Horizontal m3 tracks: each connection records its x; the track is drawn at the end from the
# least to the greatest x (plus ext). drop NET x y: an m2 drop from a via1 at (x, y) to the track.
proc track {net y {ext 0.3}} { global TR; set TR($net,y) $y; set TR($net,xs) {}; set TR($net,ext) $ext }
proc reach {net x} { global TR; lappend TR($net,xs) $x }
proc drop {net x y} {
    global TR
    set ty $TR($net,y)
    v1 $x $y
    vw m2 $x $y $ty 0.3
    v2 $x $ty
    reach $net $x
}
proc trunk {net x} { global TR; v3 $x $TR($net,y); reach $net $x }
proc draw_tracks {} {
    global TR
    foreach key [array names TR *,y] {
        set net [lindex [split $key ,] 0]
        set xs [lsort -real $TR($net,xs)]
        if {[llength $xs] == 0} continue
        set e $TR($net,ext)
        hw m3 [expr {[lindex $xs 0] - $e}] [expr {[lindex $xs end] + $e}] $TR($net,y) 0.4
    }
}

# metal-only dummy in a capacitor unit's place: the generator's m3 plate and its bottom-plate strip
# (on VSS), the top plate's m4 shape (on the summing node through the bus via), no capm
proc metal_dummy {xc yc w busdy} {
    global CAPM_DX
    set h [expr {$w / 2.0}]
    set m3 [list [expr {-$h - 0.93}] [expr {-$h - 0.2}] [expr {$h + 0.93}] [expr {$h + 0.2}]]
    set m4 [list [expr {-$h - 0.535}] [expr {-$h + 0.195}] [expr {$h - 0.925}] [expr {$h - 0.195}]]
    set st [list [expr {$h + 0.43}] [expr {-$h - 0.14}] [expr {$h + 0.91}] [expr {$h + 0.14}]]
    foreach {l r} [list m3 $m3 m4 $m4 m4 $st] {
        lassign $r x1 y1 x2 y2
        rect $l [expr {$xc + $x1}] [expr {$yc + $y1}] [expr {$xc + $x2}] [expr {$yc + $y2}]
    }
    v3 [expr {$xc + ([lindex $st 0] + [lindex $st 2]) / 2.0}] $yc
    v4 [expr {$xc + $CAPM_DX}] [expr {$yc + $busdy}]
}

# ---------------------------------------------------------------- draw the devices
file mkdir $OUT
cd $OUT
# start from nothing: Magic would otherwise load and add to cells left by an earlier run
foreach f [glob -nocomplain mibd_ota*.mag] { file delete $f }
# Pair half: ring with metal on its top side (the well tie); the B devices' wells merge into its.
dev pair  sky130_fd_pr__pfet_01v8 0.32 [list w $PAIR_W l $PAIR_L nf $PAIR_NF viagt 100]
# Pseudo-resistor: ring metal on top (its well is tied to a terminal through it).
dev pr    sky130_fd_pr__pfet_01v8 0.32 [list w $PR_W l $PR_L nf 1 viagt 100]
# B device: in the pair well, its own ring 0.315 um above the half's; no ring metal of its own.
dev prb   sky130_fd_pr__pfet_01v8 0.32 [list w $PR_W l $PR_L nf 1]
dev sw    sky130_fd_pr__nfet_g5v0d10v5 0.275 [list w $SW_W l $SW_L nf 1 viagb 100]
dev ta    sky130_fd_pr__pfet_01v8 0.32 [list w $TA_W l $TA_L nf 1 viagb 100]
dev tb    sky130_fd_pr__pfet_01v8 0.32 [list w $TB_W l $TB_L nf 1 viagb 100]
dev na    sky130_fd_pr__nfet_01v8 0.275 [list w $NA_W l $NA_L nf 1 viagb 100]
dev nb    sky130_fd_pr__nfet_01v8 0.275 [list w $NB_W l $NB_L nf 1 viagb 100]
dev pa    sky130_fd_pr__pfet_01v8 0.32 [list w $PA_W l $PA_L nf 1 viagb 100]
dev pb    sky130_fd_pr__pfet_01v8 0.32 [list w $PB_W l $PB_L nf 1 viagb 100]
# A unit's bus via (via4 on its top plate) lives in the unit's own cell: Magic refuses a contact
# that overlaps the generator's top-plate layers across the hierarchy. cgd, cbd: dummies, none.
dev cg    sky130_fd_pr__cap_mim_m3_1 0 [list w $CG_W l $CG_W] {v4 $CAPM_DX $BUS_DY_CG}
dev cb    sky130_fd_pr__cap_mim_m3_1 0 [list w $CB_W l $CB_W] {v4 $CAPM_DX $BUS_DY_CB}
dev cgd   sky130_fd_pr__cap_mim_m3_1 0 [list w $CG_W l $CG_W]
dev cbd   sky130_fd_pr__cap_mim_m3_1 0 [list w $CB_W l $CB_W]

load mibd_ota -silent
box values 0 0 0 0

# ---------------------------------------------------------------- input capacitor arrays
# Per side one array: C_G row above, C_B row below, columns from the centre line outwards:
# inner dummy, units 1 3 4 2 (forward and feedback centroids coincide), outer dummy. The N array is
# the P array mirrored about the centre line. Unit k's bottom plates (m3) join in its column and run
# straight down to its input track: every unit has the same neighbours and the same plate routing.
# Top plates (capm, m4) join on the m5 bus of the row, which crosses every unit alike.
# The cells are not mirrored: each unit's bottom-plate strip (its right side) faces its right-hand
# neighbour's top plate, on the summing node. So the dummy on the right of the units is drawn in
# metal only: its m3 plate on VSS, its m4 plate (the unit's top-plate shape) on the summing node,
# no capm, no device; the unit beside it then sees what every other unit sees. The dummy on the
# left is a MIM unit with both plates on VSS (shorted, no device). Core bench, tt, with 12 x 12 and
# 8.5 x 8.5 um units: MIM dummies on VSS at both ends left the unit beside the right one 0.13 % low;
# both on the summing node left both end units 0.15 % high (their m3 plates then face the summing
# node too).
# Generator geometry, from the unit's origin: capm centred 0.73 um left of the m3 plate, whose
# right 1.66 um holds the bottom-plate contact (an m4 strip, W/2 + 0.43 .. W/2 + 0.91 um).
set GH [expr {$CG_W / 2.0}]   ;# half sizes of the units
set BH [expr {$CB_W / 2.0}]
set ORDER {D 1 3 4 2 D}
set SIDES {P -1 N 1}
# Input tracks, from a unit's column to its A device over the pair: the units of the inner columns
# on the upper tracks, so that no column's descent crosses another unit's track; P and N share a
# track where their spans are apart.
set ITRACK {1P 5 1N 5 3P 4 3N 4 4P 3 4N 2 2P 1 2N 0}
foreach {u i} $ITRACK { track I$u [expr {$Y_I0 + 0.8 * $i}] }
track VPR_A [expr {$Y_A + 1.9}]
foreach {sd sg} $SIDES {
    for {set p 0} {$p < 6} {incr p} {
        set xc [expr {$sg * ($COL0 + $p * $COL_PITCH)}]
        set u [lindex $ORDER $p]
        set xm [expr {$xc + $CAPM_DX}]
        # bottom plates of the column joined on m3
        rect m3 [expr {$xm - 2.0}] [expr {$Y_CB + $BH + 0.1}] [expr {$xm + 2.0}] [expr {$Y_CG - $GH - 0.1}]
        if {$u ne "D"} {
            place cg $xc $Y_CG
            place cb $xc $Y_CB
        } elseif {($sg < 0 && $p == 0) || ($sg > 0 && $p == 5)} {
            metal_dummy $xc $Y_CG $CG_W $BUS_DY_CG
            metal_dummy $xc $Y_CB $CB_W $BUS_DY_CB
        } else {
            place cgd $xc $Y_CG
            place cbd $xc $Y_CB
            # top plate to the bottom-plate strip: the MIM dummy shorted
            rect m4 [expr {$xc + $GH - 1.1}] [expr {$Y_CG - 2.0}] [expr {$xc + $GH + 0.6}] [expr {$Y_CG + 2.0}]
            rect m4 [expr {$xc + $BH - 1.05}] [expr {$Y_CB - 1.6}] [expr {$xc + $BH + 0.65}] [expr {$Y_CB + 1.6}]
        }
        if {$u eq "D"} {
            # both dummies of the column on VSS, through the C_G one's strip, to the top VSS line
            vw m4 [expr {$xc + $GH + 0.67}] [expr {$Y_CG + $GH}] [expr {$Y_CG + $GH + 1.2}] 0.48
            continue
        }
        # the column's input: m3 from the C_B plate down to its track
        vw m3 $xm [expr {$Y_CB - $BH - 0.1}] $TR(I$u$sd,y) 0.4
        reach I$u$sd $xm
        lab I$u$sd m3 $xm [expr {$Y_CB - $BH - 1.75}]
    }
    set xin  [expr {$sg * $COL0}]
    set xout [expr {$sg * ($COL0 + 5 * $COL_PITCH)}]
    # m5 buses from over the outer dummy to the descent of the summing node
    set xg [expr {$sg * $X_GP_DROP}]
    set xw [expr {$sg * $X_WP_DROP}]
    hw m5 [expr {$xout + $CAPM_DX}] $xg [expr {$Y_CG + $BUS_DY_CG}] 2.0
    hw m5 [expr {$xout + $CAPM_DX}] $xw [expr {$Y_CB + $BUS_DY_CB}] 2.0
    v4 $xg [expr {$Y_CG + $BUS_DY_CG}]
    v4 $xw [expr {$Y_CB + $BUS_DY_CB}]
    set G($sd,xg) $xg
    set G($sd,xw) $xw
    # the dummies' VSS line along the top edge, to the VSS trunk
    hw m4 [expr {$xin + $GH + 0.67}] [expr {$sg * $X_VSS}] [expr {$Y_CG + $GH + 1.2}] 0.5
}

# ---------------------------------------------------------------- pair band
# Input pair ABBA: halves 1A 2A 2B 1B, each alone in its n-well (1A, 1B on WP; 2A, 2B on WN).
# Each half well also holds two well-side bulk devices (B), one forward and one feedback unit.
# Stripes S D S D S: sources on an m2 bus at +0.35 (all halves), drains at -0.35 (per half).
# No dummies at the row ends: every half has the same four fingers and the same ends, so the halves
# match one another, and a dummy device would add a junction to a floating well.
set HALVES [list 1A [expr {-1.5 * $HALF_PITCH}] 2A [expr {-0.5 * $HALF_PITCH}] \
                 2B [expr {0.5 * $HALF_PITCH}] 1B [expr {1.5 * $HALF_PITCH}]]
# B slots: (half, side of the half's centre) -> unit
set BSLOT {1A,-1 1P 1A,1 3P 1B,-1 4P 1B,1 2P 2A,-1 2N 2A,1 4N 2B,-1 3N 2B,1 1N}
array set BS $BSLOT
track VPR_T $Y_VPR_T
track WN    $Y_WN_T
track WP    $Y_WP_T
track D2    $Y_D2_T
track D1    $Y_D1_T
set yB 2.98   ;# B ring 0.315 um above the half's ring (tap spacing 0.27), their n-wells merged
set ysb 0.35
set x_gp {}
set x_gn {}
foreach {hn h} $HALVES {
    place pair $h 0
    set dn [string index $hn 0]
    set wn [expr {$dn eq "1" ? "WP" : "WN"}]
    for {set k 0} {$k <= 4} {incr k} {
        set x [sdx pair $h $k]
        if {$k % 2 == 0} { v1 $x $ysb } else { v1 $x -$ysb }
    }
    # drain bus and its drop to D1 / D2
    hw m2 [expr {[sdx pair $h 1] - 0.16}] [expr {[sdx pair $h 3] + 0.16}] -$ysb 0.4
    v2 $h -$ysb
    vw m3 $h -$ysb [set Y_D${dn}_T] 0.4
    reach D$dn $h
    # gate: bottom bars of the four fingers joined, one m1 drop under stripe 1
    set yg [gy pair 0 -1]
    hw m1 [expr {[sdx pair $h 0] + 0.165}] [expr {[sdx pair $h 4] - 0.165}] $yg 0.23
    set xd [sdx pair $h 1]
    if {$dn eq "1"} {
        vw m1 $xd $yg $Y_GP_T 0.3
        lappend x_gp $xd
    } else {
        vw m1 $xd $yg $Y_GN_T 0.3
        v1 $xd $Y_GN_T
        lappend x_gn $xd
    }
    # B devices
    foreach s {-1 1} {
        set u $BS($hn,$s)
        set bx [expr {$h + $s * $B_DX}]
        place prb $bx $yB
        set xw [expr {$bx + $s * 0.645}]
        set xr [expr {$bx - $s * 0.645}]
        # source and well: the stripe and the half's ring, up to the W track
        v1 $xw [ry pair 0 1]
        vw m2 $xw [ry pair 0 1] $yB 0.3
        drop $wn $xw $yB
        # gate to VPR
        drop VPR_T $bx [gy prb $yB 1]
        # A device right above it: drain on the input, source and well on the chain middle RB,
        # which is one short m2 line down to B's drain (the chain middle carries part of the 10 Hz
        # weight at 70 C; long RB routes with unequal loads spread the units by 0.2 to 0.9 %)
        place pr $bx $Y_A
        v1 $xr [ry pr $Y_A 1]
        v1 $xr $Y_A
        v1 $xr $yB
        vw m2 $xr $yB [ry pr $Y_A 1] 0.3
        lab RB$u m2 $xr [expr {($yB + $Y_A) / 2.0 + 0.4}]
        drop I$u $xw $Y_A
        drop VPR_A $bx [gy pr $Y_A 1]
    }
}
# pair source bus, on to the tail at the P end
set xs1 [expr {[sdx pair [expr {1.5 * $HALF_PITCH}] 4] + 0.16}]
hw m2 -$X_S_DROP $xs1 $ysb 0.4
v2 -$X_S_DROP $ysb
v3 -$X_S_DROP $ysb

# ---------------------------------------------------------------- summing nodes
# GP, GN from the C_G buses, WP, WN from the C_B buses, on m4 straight down the centre.
vw m4 $G(P,xg) [expr {$Y_CG + $BUS_DY_CG}] $Y_GP_T 0.4
vw m4 $G(N,xg) [expr {$Y_CG + $BUS_DY_CG}] $Y_GN_T 0.4
vw m4 $G(P,xw) [expr {$Y_CB + $BUS_DY_CB}] $Y_WP_T 0.4
vw m4 $G(N,xw) [expr {$Y_CB + $BUS_DY_CB}] $Y_WN_T 0.4
trunk WP $G(P,xw)
trunk WN $G(N,xw)
v3 $G(P,xg) $Y_GP_T ; v2 $G(P,xg) $Y_GP_T ; v1 $G(P,xg) $Y_GP_T
v3 $G(N,xg) $Y_GN_T ; v2 $G(N,xg) $Y_GN_T
lappend x_gn $G(N,xg)
lappend x_gp $G(P,xg)

# ---------------------------------------------------------------- gate pseudo-resistors and FSET switches
# Chain GP -> A (well GP) -> RG1 (well RG1) -> B -> RG2 (well RG2) -> C -> VQ; each in its own well.
# The thick-oxide switch sits 1.9 um from the nearest thin-oxide n-well (hvi.5 asks 0.7).
track VPR_R [expr {$Y_R - 2.0}]
track VQ    [expr {$Y_R - 2.8}]
track FS    [expr {$Y_R - 3.6}]
track VSS_R [expr {$Y_R - 4.4}]
foreach {sd sg} $SIDES {
    set xa [expr {$sg * $X_RGA}]
    set xb [expr {$sg * $X_RGB}]
    set xc [expr {$sg * $X_RGC}]
    set xsw [expr {$sg * $X_SW}]
    foreach n [list $xa $xb $xc] { place pr $n $Y_R }
    place sw $xsw $Y_R
    set o [expr {$sg * 0.645}]    ;# outer stripe (towards the switch) of a chain device
    set yr [ry pr $Y_R 1]
    # A: outer stripe and ring on the gate node
    v1 [expr {$xa + $o}] $Y_R
    v1 [expr {$xa + $o}] $yr
    vw m2 [expr {$xa + $o}] $Y_R $yr 0.3
    # inner stripe of each device to the next one's outer stripe and ring
    foreach {x1 x2 n} [list $xa $xb RG1$sd $xb $xc RG2$sd] {
        v1 [expr {$x1 - $o}] $Y_R
        hw m2 [expr {$x1 - $o}] [expr {$x2 + $o}] $Y_R 0.3
        v1 [expr {$x2 + $o}] $Y_R
        v1 [expr {$x2 + $o}] $yr
        vw m2 [expr {$x2 + $o}] $Y_R $yr 0.3
        lab $n m2 [expr {($x1 + $x2) / 2.0}] $Y_R
    }
    drop VQ [expr {$xc - $o}] $Y_R
    foreach n [list $xa $xb $xc] { drop VPR_R $n [gy pr $Y_R -1] }
    # switch: inner stripe on the gate node, outer on VQ, gate FS, ring VSS
    set xsi [expr {$xsw - $sg * ($SW_L / 2.0 + 0.145)}]
    set xso [expr {$xsw + $sg * ($SW_L / 2.0 + 0.145)}]
    v1 $xsi $Y_R
    if {$sd eq "P"} {
        vw m2 $xsi $Y_R $Y_GP_T 0.3
        v1 $xsi $Y_GP_T
        lappend x_gp $xsi
        # ring of chain device A joins the GP m1 track
        vw m1 [expr {$xa + $o}] $Y_GP_T $yr 0.3
        lappend x_gp [expr {$xa + $o}]
    } else {
        vw m2 $xsi $Y_R $Y_GN_T 0.3
        lappend x_gn $xsi
        # ring of chain device A: m2 up to the GN m2 track
        vw m2 [expr {$xa + $o}] $Y_GN_T $yr 0.3
        lappend x_gn [expr {$xa + $o}]
    }
    drop VQ $xso $Y_R
    drop FS $xsw [gy sw $Y_R -1]
    drop VSS_R [expr {$xsw + $sg * 1.0}] [ry sw $Y_R -1]
}
# GP on m1, GN on m2 along the bottom channel
set x_gp [lsort -real $x_gp]
set x_gn [lsort -real $x_gn]
hw m1 [expr {[lindex $x_gp 0] - 0.15}] [expr {[lindex $x_gp end] + 0.15}] $Y_GP_T 0.4
hw m2 [expr {[lindex $x_gn 0] - 0.16}] [expr {[lindex $x_gn end] + 0.16}] $Y_GN_T 0.4

# ---------------------------------------------------------------- self-cascode units
# unit A B xa y rail gate out: lower device A (its left stripe on the rail), upper B to its right;
# A's right stripe joins B's left (m2); both gates up to the gate track, B's right stripe up to the
# out track; both rings (metal on their bottom side) and the rail stripe down to the rail track.
proc unit {a b xa y rail gate out gap} {
    global D
    set xb [expr {$xa + $D($a,rx) + 0.265 + $gap + $D($b,rx) + 0.265}]
    place $a $xa $y
    place $b $xb $y
    set a0 [sdx $a $xa 0]; set a1 [sdx $a $xa 1]
    set b0 [sdx $b $xb 0]; set b1 [sdx $b $xb 1]
    v1 $a1 $y; v1 $b0 $y
    hw m2 $a1 $b0 $y 0.3
    v1 $a0 [ry $a $y -1]
    drop $rail $a0 $y
    drop $rail $xb [ry $b $y -1]
    drop $gate $xa [gy $a $y 1]
    drop $gate $xb [gy $b $y 1]
    drop $out $b1 $y
    return [expr {$xb + $D($b,rx) + 0.265}]
}
proc row {a b y rail gates outs gap} {
    global D
    set wu [expr {2 * ($D($a,rx) + 0.265) + $gap + 2 * ($D($b,rx) + 0.265)}]
    set x [expr {-(4 * $wu + 3 * $gap) / 2.0 + $D($a,rx) + 0.265}]
    foreach g $gates o $outs {
        unit $a $b $x $y $rail $g $o $gap
        set x [expr {$x + $wu + $gap}]
    }
}
# tail: four PU units on S; rails and wells VDD, gates VBP
track VBP  [expr {$Y_T + 3.0}]
track S    [expr {$Y_T + 3.8}]
track VDD_T [expr {$Y_T - 3.0}]
row ta tb $Y_T VDD_T {VBP VBP VBP VBP} {S S S S} 1.4
trunk S -$X_S_DROP
vw m4 -$X_S_DROP $ysb $TR(S,y) 0.4
# mirrors: O1 I1 I2 O2 (diodes inside, outputs outside); rails VSS
track D1M  [expr {$Y_M + 3.6}]
track D2M  [expr {$Y_M + 4.4}]
track OUTP_M [expr {$Y_M + 5.2}]
track OUTN_M [expr {$Y_M + 6.0}]
track VSS_M [expr {$Y_M - 3.8}]
row na nb $Y_M VSS_M {D1M D1M D2M D2M} {OUTP_M D1M D2M OUTN_M} 0.7
# output sources: P1A P2A P2B P1B (common centroid per output); rails VDD, gates CMC
track CMC  [expr {$Y_S + 3.0}]
track OUTP_S [expr {$Y_S + 3.8}]
track OUTN_S [expr {$Y_S + 4.6}]
track VDD_S [expr {$Y_S - 3.0}]
row pa pb $Y_S VDD_S {CMC CMC CMC CMC} {OUTP_S OUTN_S OUTN_S OUTP_S} 1.4

# ---------------------------------------------------------------- trunks (m4)
foreach {t x} [list D1 $X_D1 D1M $X_D1 D2 $X_D2 D2M $X_D2] { trunk $t $x }
vw m4 $X_D1 $TR(D1,y) $TR(D1M,y) 0.4
vw m4 $X_D2 $TR(D2,y) $TR(D2M,y) 0.4
foreach t {VDD_T VDD_S} { trunk $t $X_VDD }
vw m4 $X_VDD $TR(VDD_T,y) $TR(VDD_S,y) 0.4
foreach {t x} [list OUTP_M $X_OUTP OUTP_S $X_OUTP OUTN_M $X_OUTN OUTN_S $X_OUTN] { trunk $t $x }
vw m4 $X_OUTP $TR(OUTP_M,y) $TR(OUTP_S,y) 0.4
vw m4 $X_OUTN $TR(OUTN_M,y) $TR(OUTN_S,y) 0.4
foreach {sd sg} $SIDES {
    set x [expr {$sg * $X_VPR}]
    trunk VPR_A $x
    trunk VPR_T $x
    vw m4 $x $TR(VPR_A,y) $TR(VPR_T,y) 0.4
}
trunk VPR_R -$X_VPR
vw m4 -$X_VPR $TR(VPR_T,y) $TR(VPR_R,y) 0.4
# WN as long as WP: every RB line crosses both
set wpx [lsort -real $TR(WP,xs)]
reach WN [lindex $wpx 0]; reach WN [lindex $wpx end]
foreach {sd sg} $SIDES {
    set x [expr {$sg * $X_VSS}]
    trunk VSS_R $x
    trunk VSS_M $x
    vw m4 $x [expr {$Y_CG + $GH + 1.45}] $TR(VSS_M,y) 0.5
}
draw_tracks

# ---------------------------------------------------------------- labels (top cell, on metal)
lab VDD  m3 [expr {$X_VDD + 1.5}] $TR(VDD_S,y)
lab VSS  m3 [expr {$X_VSS - 1.5}] $TR(VSS_M,y)
lab OUTP m3 [expr {$X_OUTP - 1.5}] $TR(OUTP_S,y)
lab OUTN m3 [expr {$X_OUTN - 1.5}] $TR(OUTN_S,y)
lab VBP  m3 [expr {-$X_S_DROP + 4.0}] $TR(VBP,y)
lab CMC  m3 0 $TR(CMC,y)
lab VQ   m3 0 $TR(VQ,y)
lab FS   m3 0 $TR(FS,y)
lab VPR  m3 0 $TR(VPR_T,y)
lab S    m3 [expr {-$X_S_DROP + 4.0}] $TR(S,y)
lab D1   m3 -12.0 $TR(D1,y)
lab D2   m3 0 $TR(D2,y)
lab GP   m1 -12.0 $Y_GP_T
lab GN   m2 0 $Y_GN_T
lab WP   m3 -12.0 $TR(WP,y)
lab WN   m3 -4.0 $TR(WN,y)

save mibd_ota
select top cell
puts "mibd_ota: bounding box [box values] (internal units of 5 nm)"
drc catchup
puts "mibd_ota: Magic DRC errors [drc list count total]"
gds write mibd_ota.gds
quit -noprompt
