# core.tcl: the drawn blocks of the sprquad core, one procedure a block, in Magic with the
# kit's device generators (sg13g2::sg13_lv_nmos / sg13_lv_pmos). Wires are boxes painted here.
# Run headless from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Writes build/layout/BLOCK.gds for each block in ::blocks (or the blocks named in the
# environment variable CORE_BLOCKS). Drawn so far: chop_tg, drv_ch, ota_in. Still to come
# here: quad_n, quad_p, drv_qn, drv_qp.
#
# Conventions of every block (rule names are those of the kit's SG13G2 layout rules):
# - Units are um on the 5 nm grid; x grows east, y north; coordinates are absolute in the block.
# - Devices come from the kit's generator; [mos] places one by its Activ's lower-left corner and
#   returns where its contact columns and gates are, so wires are placed from the device's own
#   geometry. Per-finger w: the generator's w is one finger's (cells give W = w x ng).
# - Metal1 joins a device to its gate or rail; Metal2 carries the source and drain stripes
#   (vertical) and, in chop_tg, the phase trunks; Metal3 runs horizontally (the block's nets
#   and signal pins).
# - The kit's via procedures (sg13g2::via1_draw ...) read the box in internal units: [v1] and
#   [v2] switch units around them. A lone via stack needs Metal2 for M2.d: [v12].
# - Ties: a P+ row (psd) on vss in every block, an N+ row (nsd) on vdd in every well.
# - Ports are labelled on metal in the top cell with the names of cells/BLOCK.sp.

set outdir build/layout
file mkdir $outdir
drc off
units microns
box values 0 0 0 0

# ---- common part -------------------------------------------------------------------------

# Snap to the 5 nm grid.
proc g5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# Paint one layer over a box given by two corners.
proc p {layer x1 y1 x2 y2} {
    box values [g5 [expr {min($x1,$x2)}]]um [g5 [expr {min($y1,$y2)}]]um \
        [g5 [expr {max($x1,$x2)}]]um [g5 [expr {max($y1,$y2)}]]um
    paint $layer
}

# Vias centred on (x, y), one cut, with the kit's enclosures (its via procedures).
proc v1 {x y} {
    box values [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    units internal          ;# the kit's via procedures measure the box in internal units
    sg13g2::via1_draw
    units microns
}
proc v2 {x y} {
    box values [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    units internal
    sg13g2::via2_draw
    units microns
}
# A stacked via1 + via2 on (x, y), with Metal2 enough for M2.d (0.144 um2) between them.
proc v12 {x y} {
    v1 $x $y
    v2 $x $y
    p m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
}

proc v3 {x y} {
    box values [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    units internal
    sg13g2::via3_draw
    units microns
}
# A via stack on (x, y) from Metal1 or Metal2 (from = 1, 2) up to Metal3 or Metal4 (to = 3, 4),
# with a pad of 0.29 x 0.5 on each metal between (M2.d, M3.d: 0.144 um2).
proc vstack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        v$m $x $y
        if {$m > $from} {
            p m$m [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
        }
    }
}

# A port label on metal, over a box.
proc pin {name layer x1 y1 x2 y2} {
    p $layer $x1 $y1 $x2 $y2
    box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    label $name c $layer
    port make
}

# A tie row: P+ in the substrate (psd, vss) or N+ in a well (nsd, vdd), contacted along its
# length, under a Metal1 rail of the same box. The well itself is painted by the caller.
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    p $d $x1 $y1 $x2 $y2
    p $c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    p m1 $x1 $y1 $x2 $y2
}

# One MOS from the kit's generator, its Activ's lower-left corner at (x, y).
# kind: n or p; w: one finger's width; nf: fingers; args: more generator parameters (l among
# them; 0.13 if not given). Returns a dict: x0 y0 x1 y1 (Activ), cx (contact column centres,
# west to east: drain first, then source, alternating; with viasrc the generator puts Via1 and
# Metal2 on the source columns, the odd ones), gx (gate centres). The gate contacts (topc /
# botc) sit 0.07 to 0.37 beyond the Activ, under a Metal1 bar from 0.14 to 0.30 beyond it
# (0.115 to 0.325 with viagate, which adds Via1 and a Metal2 bar from 0.075 to 0.365).
array set ::activ_ll {}
proc mos {kind w nf x y args} {
    set dev [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set gc [expr {$nf > 1 ? 1 : 0}]
    set par [dict create w $w l 0.13 nf $nf m 1 guard 0 doports 0 viagate 0 conn_gates $gc]
    set par [dict merge $par $args]
    set top [cellname list self]
    set cell [magic::gencell_makecell sg13g2::$dev {*}$par]
    if {![info exists ::activ_ll($cell)]} {
        load $cell
        box values -100um -100um 100um 100um
        select area [expr {$kind eq "n" ? "ndiff,ndc,nfet" : "pdiff,pdc,pfet"}]
        set ::activ_ll($cell) [lrange [select bbox] 0 1]
        select clear
        load $top
    }
    lassign $::activ_ll($cell) ax ay
    getcell $cell child ${ax}um ${ay}um parent [g5 $x]um [g5 $y]um
    select clear
    # Generator geometry (ihp-sg13g2-fet.tcl): contact columns L + 0.38 apart (0.51 at
    # L = 0.13), the first 0.15 in from the Activ edge; gates halfway between; Activ width
    # 0.3 + nf (L + 0.38).
    set pitch [expr {[dict get $par l] + 0.38}]
    set cx {}; set gx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cx [g5 [expr {$x + 0.15 + $pitch * $k}]] }
    for {set k 0} {$k < $nf} {incr k} { lappend gx [g5 [expr {$x + 0.15 + $pitch * ($k + 0.5)}]] }
    return [dict create x0 $x y0 $y x1 [g5 [expr {$x + 0.3 + $pitch * $nf}]] \
        y1 [g5 [expr {$y + $w}]] cx $cx gx $gx]
}

proc new_block {name} {
    load $name
    select top cell
    box values 0 0 0 0
}

proc write_block {name} {
    load $name
    select top cell
    set bb [box values]
    puts "BLOCK $name [format %.2f [expr {[lindex $bb 2] - [lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3] - [lindex $bb 1]}]] um"
    gds write $::outdir/$name.gds
}

# ---- chop_tg: four transmission gates, cross-coupled (cells/chop_tg.sp) --------------------
# Floorplan, south to north:
#   phase trunks (Metal2): ph2_b ph1_b ph2 ph1, pins on the south side
#   NMOS row (west) and PMOS row (east, one well): each D | pp pn np nn | D, gates contacted on
#     the south side (Metal1 bar, one Metal1 stub down to the gate's trunk)
#   tie row: P+ under the NMOS (vss), N+ in the well (vdd)
#   signal trunks (Metal3): a_p a_n b_p b_n, pins on the north side; the b side (towards Cin
#     and the summing nodes) is the farthest from the phases
# Every device is 4 fingers (W 40u: 4 x 10u NMOS; 48u: 4 x 12u PMOS), drain a, source b,
# drains at both ends (D S D S D); the four of a row are alike in orientation, pitch and
# wiring, and a one-finger dummy (all terminals on its rail) at each end of a row gives the
# end devices the same neighbours as the inner ones. Gate order pp pn np nn: ph1 ph2 ph2 ph1.
proc draw_chop_tg {} {
    new_block chop_tg
    set gap 0.66          ;# Activ to Activ in a row: the same for every device and dummy
    set wn 10.0; set wp 12.0
    set y0 4.3            ;# Activ bottom of every device
    # phase trunks (Metal2, 0.4 wide), from the devices down: ph1 ph2 ph1_b ph2_b
    set ty [dict create ph1 3.2 ph2 2.4 ph1_b 1.6 ph2_b 0.8]
    # signal trunks (Metal3, 0.5 wide), from the devices up
    set sy [dict create a_p 18.4 a_n 19.3 b_p 20.2 b_n 21.1]
    set ytie0 16.9; set ytie1 17.4
    set xl 0.3; set xr 31.3    ;# trunk extent = block width

    set devs {pp {a_p b_p ph1} pn {a_p b_n ph2} np {a_n b_p ph2} nn {a_n b_n ph1}}
    # NMOS row from x = 0.6, PMOS row from x = 16.38 (N+ Activ to the well 1.19, NW.d 0.31)
    foreach {kind xstart w gsuffix} [list n 0.6 $wn "" p 16.38 $wp _b] {
        set x $xstart
        # west dummy
        set d [mos $kind $w 1 $x $y0 topc 0 botc 1 viasrc 0 viadrn 0]
        lappend dummies [list $kind $d]
        set x [expr {[dict get $d x1] + $gap}]
        foreach {name nets} $devs {
            lassign $nets na nb ph
            set m [mos $kind $w 4 $x $y0 topc 0 botc 1]
            # drains (columns 0 2 4) to a, sources (1 3) to b: Metal2 stripes up to the trunk
            set k 0
            foreach cx [dict get $m cx] {
                set net [expr {$k % 2 == 0 ? $na : $nb}]
                set yt [dict get $sy $net]
                p m2 [expr {$cx - 0.1}] [expr {[dict get $m y1] - 0.3}] [expr {$cx + 0.1}] [expr {$yt + 0.145}]
                v2 $cx $yt
                incr k
            }
            # gate: Metal1 stub from the generator's gate bar down to the phase trunk
            set xc [expr {([dict get $m x0] + [dict get $m x1]) / 2.0}]
            set yph [dict get $ty $ph$gsuffix]
            p m1 [expr {$xc - 0.15}] [expr {$y0 - 0.3}] [expr {$xc + 0.15}] [expr {$yph - 0.15}]
            v1 $xc $yph
            set x [expr {[dict get $m x1] + $gap}]
        }
        # east dummy
        set d [mos $kind $w 1 $x $y0 topc 0 botc 1 viasrc 0 viadrn 0]
        lappend dummies [list $kind $d]
        set xend [dict get $d x1]
        # tie row over the row's whole length: P+ (vss) beside the NMOS, N+ (vdd) in the well
        tie [expr {$kind eq "n" ? "p" : "n"}] $xstart $ytie0 $xend $ytie1
        if {$kind eq "p"} {
            # one well over the PMOS row and its tie: NW.c 0.31 round P+ Activ, NW.e 0.24 round the tie
            p nwell [expr {$xstart - 0.31}] [expr {$y0 - 0.31}] [expr {$xend + 0.31}] [expr {$ytie1 + 0.31}]
            set pvdd [list $xstart $xend]
        } else {
            set pvss [list $xstart $xend]
        }
    }
    # dummies: gate, drain and source joined by Metal1 at the gate contact, and up to the rail
    foreach kd $dummies {
        lassign $kd kind d
        set x0 [dict get $d x0]; set x1 [dict get $d x1]
        p m1 [expr {$x0 + 0.02}] [expr {$y0 - 0.3}] [expr {$x1 - 0.02}] [expr {$y0 + 0.3}]
        p m1 [expr {$x0 + 0.02}] [expr {[dict get $d y1] - 0.3}] [expr {$x1 - 0.02}] [expr {$ytie0 + 0.1}]
    }
    # trunks and pins
    foreach net {ph1 ph2 ph1_b ph2_b} {
        set y [dict get $ty $net]
        p m2 $xl [expr {$y - 0.2}] $xr [expr {$y + 0.2}]
        pin $net m2 $xl [expr {$y - 0.2}] [expr {$xl + 0.4}] [expr {$y + 0.2}]
    }
    foreach net {a_p a_n b_p b_n} {
        set y [dict get $sy $net]
        p m3 $xl [expr {$y - 0.25}] $xr [expr {$y + 0.25}]
        pin $net m3 $xl [expr {$y - 0.25}] [expr {$xl + 0.5}] [expr {$y + 0.25}]
    }
    lassign $pvss a b
    pin vss m1 $a $ytie0 [expr {$a + 0.5}] $ytie1
    lassign $pvdd a b
    pin vdd m1 $a $ytie0 [expr {$a + 0.5}] $ytie1
}

# ---- drv_ch: phase buffers for both choppers (cells/drv_ch.sp) -----------------------------
# One row, standard-cell fashion: vss rail and P+ tie (south), NMOS (Activ tops aligned),
# a wiring channel, PMOS in one well (Activ bottoms aligned), N+ tie and vdd rail (north).
# One column a device pair; the lane of phase 1 (c1 -> ph1, ph1_b) west, phase 2 east, alike.
# In each column the NMOS gate contact faces the channel (north) and the PMOS's faces it too
# (south); Metal1 joins them. Drains go to Metal2 stripes across the channel; sources to the
# rails in Metal1. Channel tracks (Metal3), from south: x, y, z, and a fourth for the pins
# (c in, ph and ph_b out, which also joins the two drain stripes of a two-finger stage).
# The always-on pass gate tg_dly: its NMOS gate goes to vdd by a Metal1 drop in the gap west of
# it, its PMOS gate to vss by a Metal1 riser in the gap east of it.
proc draw_drv_ch {} {
    new_block drv_ch
    set gap 1.0                ;# Activ to Activ between columns
    set yr0 0.3; set yr1 0.8   ;# vss rail and tie
    set ynt 3.2                ;# NMOS Activ tops
    set ypb 6.4                ;# PMOS Activ bottoms
    set yv0 10.9; set yv1 11.4 ;# vdd rail and tie
    set trk [dict create x [expr {$ynt + 0.75}] y [expr {$ynt + 1.35}] z [expr {$ynt + 1.95}] o [expr {$ynt + 2.55}]]
    # columns of a lane: name kind wn wp nf gate-net drain-net (inverters) ; tg: x-side z-side
    set cols {
        in  inv 1.0 2.0 1 c x
        b1  inv 1.0 2.0 1 x y
        dly tg  1.0 2.0 1 x z
        kyz inv 0.3 0.6 1 y z
        kzy inv 0.3 0.6 1 z y
        b2  inv 2.0 4.0 2 y phb
        t   inv 2.0 4.0 2 z ph
    }
    set x 0.6
    set xstart $x
    foreach lane {1 2} {
        set netname [dict create c c$lane x x$lane y y$lane z z$lane ph ph$lane phb ph${lane}_b]
        # per-track list of x positions that connect to it
        set tx [dict create x {} y {} z {} o {}]
        foreach {name type wn wp nf gnet dnet} $cols {
            set n [mos n $wn $nf $x [expr {$ynt - $wn}] topc 1 botc 0 \
                viasrc [expr {$type eq "tg" ? 100 : 0}]]
            set pm [mos p $wp $nf $x $ypb topc 0 botc 1 \
                viasrc [expr {$type eq "tg" ? 100 : 0}]]
            set cx [dict get $n cx]
            set xc [expr {([dict get $n x0] + [dict get $n x1]) / 2.0}]
            set xe [dict get $n x1]
            if {$type eq "inv"} {
                # sources (odd columns) to the rails
                for {set k 1} {$k <= $nf} {incr k 2} {
                    set s [lindex $cx $k]
                    p m1 [expr {$s - 0.13}] [expr {$yr1 - 0.05}] [expr {$s + 0.13}] [expr {[dict get $n y0] + 0.2}]
                    p m1 [expr {$s - 0.13}] [expr {[dict get $pm y1] - 0.2}] [expr {$s + 0.13}] [expr {$yv0 + 0.05}]
                }
                # drains (even columns): Metal2 across the channel
                set dx {}
                for {set k 0} {$k <= $nf} {incr k 2} {
                    set d [lindex $cx $k]
                    lappend dx $d
                    if {$wn < 0.6} {
                        # the generator's Metal1 on a 0.3 um drain is under M1.d (0.09 um2)
                        p m1 [expr {$d - 0.15}] [expr {[dict get $n y0] - 0.1}] [expr {$d + 0.15}] [expr {$ynt - 0.05}]
                    }
                    p m2 [expr {$d - 0.1}] [expr {$ynt - 0.2}] [expr {$d + 0.1}] [expr {$ypb + 0.2}]
                }
                # gate: Metal1 from the NMOS gate contact to the PMOS's, with a landing for the
                # via stack east of the gate (one finger: clear of the drain stripe west of it)
                if {$nf == 1} {
                    set gxv [expr {$xc + 0.3}]
                    p m1 [expr {$xc - 0.13}] [expr {$ynt + 0.14}] [expr {$xc + 0.13}] [expr {$ypb - 0.14}]
                } else {
                    set gxv $xc
                    p m1 [expr {$xc - 0.15}] [expr {$ynt + 0.14}] [expr {$xc + 0.15}] [expr {$ypb - 0.14}]
                }
                set gtrack [expr {$gnet eq "c" ? "o" : $gnet}]
                set gy [dict get $trk $gtrack]
                if {$nf == 1} {
                    p m1 [expr {$xc - 0.13}] [expr {$gy - 0.2}] [expr {$xc + 0.45}] [expr {$gy + 0.2}]
                }
                v12 $gxv $gy
                if {$gnet eq "c"} {
                    pin [dict get $netname c] m3 [expr {$gxv - 0.3}] [expr {$gy - 0.15}] [expr {$gxv + 0.3}] [expr {$gy + 0.15}]
                } else {
                    dict lappend tx $gnet $gxv
                }
                # drain to its track, or to the pin strap
                if {$dnet in {ph phb}} {
                    set oy [dict get $trk o]
                    foreach d $dx { v2 $d $oy }
                    pin [dict get $netname $dnet] m3 [expr {[lindex $dx 0] - 0.15}] [expr {$oy - 0.15}] \
                        [expr {[lindex $dx end] + 0.15}] [expr {$oy + 0.15}]
                } else {
                    v2 [lindex $dx 0] [dict get $trk $dnet]
                    dict lappend tx $dnet [lindex $dx 0]
                }
            } else {
                # pass gate: both stripes across the channel, drain side x, source side z
                foreach k {0 1} net [list $gnet $dnet] {
                    set d [lindex $cx $k]
                    p m2 [expr {$d - 0.1}] [expr {$ynt - 0.2}] [expr {$d + 0.1}] [expr {$ypb + 0.2}]
                    v2 $d [dict get $trk $net]
                    dict lappend tx $net $d
                }
                # NMOS gate to vdd: west along the gate contact, up the gap to the vdd rail
                set xw [expr {[dict get $n x0] - $gap / 2.0}]
                p m1 [expr {$xw - 0.15}] [expr {$ynt + 0.14}] [expr {$xc + 0.13}] [expr {$ynt + 0.30}]
                p m1 [expr {$xw - 0.15}] [expr {$ynt + 0.14}] [expr {$xw + 0.15}] [expr {$yv0 + 0.05}]
                # PMOS gate to vss: east along its gate contact, down the gap to the vss rail
                set xe2 [expr {$xe + $gap / 2.0}]
                p m1 [expr {$xc - 0.13}] [expr {$ypb - 0.30}] [expr {$xe2 + 0.15}] [expr {$ypb - 0.14}]
                p m1 [expr {$xe2 - 0.15}] [expr {$yr1 - 0.05}] [expr {$xe2 + 0.15}] [expr {$ypb - 0.14}]
            }
            set x [expr {$xe + $gap}]
        }
        # tracks of the lane
        foreach t {x y z} {
            set xs [lsort -real [dict get $tx $t]]
            set y [dict get $trk $t]
            p m3 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.15}]
        }
    }
    set xend [expr {$x - $gap}]
    tie p $xstart $yr0 $xend $yr1
    tie n $xstart $yv0 $xend $yv1
    p nwell [expr {$xstart - 0.31}] [expr {$ypb - 0.31}] [expr {$xend + 0.31}] [expr {$yv1 + 0.31}]
    pin vss m1 $xstart $yr0 [expr {$xstart + 0.5}] $yr1
    pin vdd m1 $xstart $yv0 [expr {$xstart + 0.5}] $yv1
}

# ---- ota_in: the OTA's first stage without its quads (cells/ota_in.sp) -----------------
# Floorplan, south to north (x grows east; xc, the block's axis, is the centre of the pair):
#   vss rail and P+ tie; the sinks (one diffusion, 16 fingers of 0.8 um, drains a b b a a b b a,
#     sources on vss, gate contacts north) with a dummy at each end; a second vss rail and P+ tie
#     (both rails tie the substrate beside every NMOS, LU.b); the ka and kb trunks (Metal3);
#   the cascode band: on the axis the sink cascodes, four two-finger units a b b a (source ka/kb,
#     drain fa/fb, source), gate line vbn_sc on the north side, a dummy at each end on the vss
#     rail below; beside them the pair cascodes, each half (five 10 um fingers) in a well of its
#     own, west a b, east b a (mirrored about the axis: both share the centroid), each well with
#     a one-finger dummy at each end and an N+ tie row on its own source (da or db, the bulk) on
#     the south side, to which the sources' Metal1 runs down; the gate line vbp_pc (Metal1) on
#     the north side over the whole band. The fa and fb trunks (Metal3) run over the whole band,
#     alike: each takes its pair cascodes' drains and its sink cascodes' drains, so the fold node
#     is the band alone; over each pair cascode half a short da or db trunk takes its sources;
#   the input pair in its own well (bulk on tail, N+ ties on tail north and south): two rows of
#     twenty two-finger units (source tail, drain, source tail), row 1 a b b a ..., row 2
#     b a a b ...: each row is a palindrome, so both devices share the centroid in x, and each
#     row holds ten of each, so they share it in y. A one-finger dummy on tail ends each row.
#     Gates: the a units are contacted on the south side, the b units on the north, each
#     contact with Via1 to a Metal2 line along the row: sp south, sn north of each row; the two
#     rows' lines join on Metal3 straps west of the pair, where sp and sn are labelled. Over each
#     row three Metal3 trunks: da, tail, db;
#   north of the pair, each in its own well (vdd): the tail (self-cascode, two devices) on the
#     axis, and the loads (one diffusion, 8 fingers, drains a b b a, sources on vdd, gate line
#     vctl south) with dummies, east; their la and lb trunks (Metal3) carry the ports; the vdd
#     rail with N+ ties over both wells.
# Metal4: the tail strap (tail's drain to both rows' tail trunks and the pair's well ties) on
# the axis; the da and db straps, one over each pair cascode half, from its source trunk up to
# the pair's da or db trunks of both rows, all four alike in length and mirrored about the axis.
# Every contact column has its own Metal1 (in the pair, over the middle 40% of the finger); each
# meets its trunk through a Via1-Via2 stack.
proc draw_ota_in {} {
    new_block ota_in
    set gap 0.6                    ;# Activ to Activ in a row
    # ---- the pair's rows (x) ----
    set lp 2.0; set wp 10.0
    set pitch [expr {$lp + 0.38}]
    set wu [expr {0.3 + 2 * $pitch}]       ;# a two-finger unit
    set wd [expr {0.3 + $pitch}]           ;# a one-finger dummy
    set xp0 3.0
    set xp1 [expr {$xp0 + 2 * $wd + 20 * $wu + 21 * $gap}]
    set xc [expr {($xp0 + $xp1) / 2.0}]
    set xsp [expr {$xp0 - 1.0}]; set xsn [expr {$xp0 - 2.0}]
    # ---- rows (y) ----
    set yr0 0.3; set yr1 0.8              ;# vss rail and P+ tie
    set ys 1.5                            ;# sinks' Activ bottom (0.8 tall)
    set yl0 2.9; set yl1 3.4              ;# second vss rail and P+ tie
    set yk [dict create a 3.95 b 4.65]    ;# ka, kb trunks
    set yc 5.4                            ;# sink and pair cascodes' Activ bottom
    set ycf [dict create a [expr {$yc + 2.0}] b [expr {$yc + 4.0}]]   ;# fa, fb trunks over them
    set ypw0 4.0; set ypw1 16.0           ;# pair cascodes' wells (Activ 5.4 to 15.4)
    set ypt0 4.24; set ypt1 4.74          ;# their N+ tie rows (da, db)
    set yds [expr {$yc + 7.6}]            ;# da, db trunks over them
    # the pair and all north of it: the pair's well 1.9 um (NW.b1 1.8) north of the band's wells
    set dy 5.5
    set ywb [expr {12.4 + $dy}]           ;# pair well, south edge
    set ytb0 [expr {12.8 + $dy}]; set ytb1 [expr {13.3 + $dy}]   ;# its south tie (tail)
    set ya1 [expr {14.8 + $dy}]; set ya2 [expr {26.0 + $dy}]     ;# the pair's rows
    set ytt0 [expr {37.5 + $dy}]; set ytt1 [expr {38.0 + $dy}]   ;# its north tie (tail)
    set ywt [expr {38.4 + $dy}]           ;# pair well, north edge
    set ynw [expr {40.4 + $dy}]           ;# north wells' south edge (NW.b1 1.8 from the pair's)
    set yt [expr {41.0 + $dy}]            ;# tail and loads: Activ bottom
    set yv0 [expr {52.0 + $dy}]; set yv1 [expr {52.5 + $dy}]     ;# vdd rail and N+ tie
    set ynt [expr {52.9 + $dy}]           ;# north wells' north edge
    # Each unit's contact columns cover the middle 40% of its 10 um (diffcov 40): the drain's
    # Metal1 beside the gates and over the well is the larger part of its wiring, and 0.6 uA a
    # finger needs no more contacts. Trunk heights over a pair row, from its Activ bottom
    # (within the columns' 3.03 to 6.97), and the tail trunk's half height. Set while the
    # pair's drains were the fold nodes (before the pair cascodes): Cp (core_ota_in, typ,
    # extracted) 278.8 fF with full columns, trunks at 2.5 and 7.5, a 1 um tail trunk and the
    # fold straps 0.8 um off the axis; 264.0 fF so (Design failures, 18). The dummies keep
    # full columns: their Metal1 joins the gate at the Activ's edge (19).
    set dcov 40
    set dya 3.2; set dyt 5.0; set dyb 6.8
    set htt 0.2
    set ptrk [dict create a $dya b $dyb]

    # ---- input pair: two rows ----
    set pat(1) {a b b a a b b a a b b a a b b a a b b a}
    set pat(2) {b a a b b a a b b a a b b a a b b a a b}
    foreach r {1 2} ya [list $ya1 $ya2] {
        set x $xp0
        set dums {}
        lappend dums [mos p $wp 1 $x $ya l $lp topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        set x [expr {$x + $wd + $gap}]
        set mids {}
        foreach d $pat($r) {
            if {$d eq "a"} {
                set m [mos p $wp 2 $x $ya l $lp topc 0 botc 1 viasrc 0 viadrn 0 viagate 100 diffcov $dcov]
            } else {
                set m [mos p $wp 2 $x $ya l $lp topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 diffcov $dcov]
            }
            lassign [dict get $m cx] c0 c1 c2
            vstack $c0 [expr {$ya + $dyt}] 1 3
            vstack $c2 [expr {$ya + $dyt}] 1 3
            vstack $c1 [expr {$ya + [dict get $ptrk $d]}] 1 3
            lappend mids $c1
            set xe $c2
            set x [expr {$x + $wu + $gap}]
        }
        lappend dums [mos p $wp 1 $x $ya l $lp topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        # dummies: gate, drain and source joined on Metal1, and to the tail trunk
        foreach d $dums {
            p m1 [expr {[dict get $d x0] + 0.02}] [expr {$ya + $wp - 0.3}] [expr {[dict get $d x1] - 0.02}] [expr {$ya + $wp + 0.3}]
            foreach c [dict get $d cx] { vstack $c [expr {$ya + $dyt}] 1 3 }
        }
        # gate lines (Metal2, over the units' Metal2 gate bars) to the straps west of the row
        p m2 [expr {$xsp - 0.145}] [expr {$ya - 0.365}] $xe [expr {$ya - 0.075}]
        v2 $xsp [expr {$ya - 0.22}]
        p m2 [expr {$xsn - 0.145}] [expr {$ya + $wp + 0.075}] $xe [expr {$ya + $wp + 0.365}]
        v2 $xsn [expr {$ya + $wp + 0.22}]
        # trunks: da and db from the first unit's drain to the last's (alike), tail over all
        foreach d {a b} {
            set y [expr {$ya + [dict get $ptrk $d]}]
            p m3 [expr {[lindex $mids 0] - 0.145}] [expr {$y - 0.15}] [expr {[lindex $mids end] + 0.145}] [expr {$y + 0.15}]
        }
        set y [expr {$ya + $dyt}]
        p m3 [expr {$xp0 + 0.005}] [expr {$y - $htt}] [expr {$xp1 - 0.005}] [expr {$y + $htt}]
    }
    # sp and sn straps (Metal3) west of the pair, alike in length, with the ports
    p m3 [expr {$xsp - 0.15}] [expr {$ya1 - 0.365}] [expr {$xsp + 0.15}] [expr {$ya2 - 0.075}]
    p m3 [expr {$xsn - 0.15}] [expr {$ya1 + $wp + 0.075}] [expr {$xsn + 0.15}] [expr {$ya2 + $wp + 0.365}]
    set ym [expr {($ya1 + $ya2) / 2.0}]
    pin sp m3 [expr {$xsp - 0.15}] [expr {$ym - 0.3}] [expr {$xsp + 0.15}] [expr {$ym + 0.3}]
    pin sn m3 [expr {$xsn - 0.15}] [expr {$ym + $wp / 2.0 - 0.3}] [expr {$xsn + 0.15}] [expr {$ym + $wp / 2.0 + 0.3}]
    # the pair's well (tail) and its ties
    tie n $xp0 $ytb0 $xp1 $ytb1
    tie n $xp0 $ytt0 $xp1 $ytt1
    p nwell [expr {$xp0 - 0.5}] $ywb [expr {$xp1 + 0.5}] $ywt

    # ---- sinks: one diffusion, 20 fingers, a dummy at each end ----
    # Drains on the even columns, a b a b ... a: a has both end columns (one finger each) and
    # four inner ones, b five inner ones, ten fingers each on one centroid; sources (odd
    # columns) down to the vss rail.
    set ls 4.0; set ws 0.8
    set wsm [expr {0.3 + 20 * ($ls + 0.38)}]
    set wsd [expr {0.3 + ($ls + 0.38)}]
    set xs0 [expr {$xc - ($wsm + 2 * $wsd + 2 * $gap) / 2.0}]
    set xs1 [expr {$xs0 + $wsm + 2 * $wsd + 2 * $gap}]
    set dl [mos n $ws 1 $xs0 $ys l $ls topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set sm [mos n $ws 20 [expr {$xs0 + $wsd + $gap}] $ys l $ls topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
    set dr [mos n $ws 1 [expr {$xs1 - $wsd}] $ys l $ls topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    foreach d [list $dl $dr] {
        p m1 [expr {[dict get $d x0] + 0.02}] [expr {$yr1 - 0.1}] [expr {[dict get $d x1] - 0.02}] [expr {$yl0 + 0.1}]
    }
    set stripes {}
    set k 0
    foreach c [dict get $sm cx] {
        if {$k % 2 == 1} {
            # source: down to the vss rail
            p m1 [expr {$c - 0.13}] [expr {$yr1 - 0.1}] [expr {$c + 0.13}] [expr {$ys + 0.4}]
        } else {
            # drain: the generator's Via1 and Metal2, a Metal2 stripe up to its trunk
            set d [expr {$k % 4 == 0 ? "a" : "b"}]
            set y [dict get $yk $d]
            p m2 [expr {$c - 0.1}] [expr {$ys + 0.1}] [expr {$c + 0.1}] [expr {$y + 0.145}]
            v2 $c $y
            lappend stripes [list $c $ys $y]
            dict lappend kx $d $c
        }
        incr k
    }
    set c0 [lindex [dict get $sm cx] 1]
    pin vbn_sink m1 $c0 [expr {$ys + $ws + 0.14}] [expr {$c0 + 1.0}] [expr {$ys + $ws + 0.30}]
    tie p $xs0 $yr0 $xs1 $yr1
    tie p $xs0 $yl0 $xs1 $yl1
    pin vss m1 $xs0 $yr0 [expr {$xs0 + 0.5}] $yr1

    # ---- sink cascodes: units a b b a, a dummy at each end ----
    set lc 2.0; set wc 6.0
    set wcu [expr {0.3 + 2 * ($lc + 0.38)}]
    set wcd [expr {0.3 + ($lc + 0.38)}]
    set xcc0 [expr {$xc - (4 * $wcu + 2 * $wcd + 5 * $gap) / 2.0}]
    set x $xcc0
    set cd {}
    lappend cd [mos n $wc 1 $x $yc l $lc topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    set x [expr {$x + $wcd + $gap}]
    set cmids {}
    foreach d {a b b a} {
        set m [mos n $wc 2 $x $yc l $lc topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        lassign [dict get $m cx] c0 c1 c2
        # sources: Via1 low on the column, a Metal2 stripe down to the ka or kb trunk
        foreach c [list $c0 $c2] {
            set y [dict get $yk $d]
            v1 $c [expr {$yc + 0.4}]
            p m2 [expr {$c - 0.1}] [expr {$y - 0.145}] [expr {$c + 0.1}] [expr {$yc + 0.545}]
            v2 $c $y
            lappend stripes [list $c $y [expr {$yc + 0.4}]]
            dict lappend kx $d $c
        }
        vstack $c1 [dict get $ycf $d] 1 3
        lappend cmids $c1
        if {![info exists cg0]} { set cg0 $c0 }
        set cg1 $c2
        set x [expr {$x + $wcu + $gap}]
    }
    lappend cd [mos n $wc 1 $x $yc l $lc topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    foreach d $cd {
        p m1 [expr {[dict get $d x0] + 0.02}] [expr {$yl1 - 0.1}] [expr {[dict get $d x1] - 0.02}] [expr {$yc + 0.3}]
    }
    # gate line vbn_sc over the units' gate bars
    pin vbn_sc m1 $cg0 [expr {$yc + $wc + 0.14}] $cg1 [expr {$yc + $wc + 0.30}]
    # ---- pair cascodes: four wells of five fingers, west a b, east b a ----
    # Each well (x): 0.5, dummy, gap, unit, gap, dummy, 0.5; the inner wells 1.0 um from the
    # sink cascodes' Activ (NW.d 0.31), 1.8 um between wells (NW.b1, different nets).
    set lq 1.0; set wq 10.0
    set wqu [expr {0.3 + 5 * ($lq + 0.38)}]
    set wqd [expr {0.3 + ($lq + 0.38)}]
    set wqw [expr {1.0 + 2 * $wqd + 2 * $gap + $wqu}]
    set xwi [expr {$xc - $xcc0 + 1.0}]            ;# inner wells' inner edges, off the axis
    set xwo [expr {$xwi + $wqw + 1.8}]            ;# outer wells' inner edges
    set qgy0 [expr {$yc + $wq + 0.14}]; set qgy1 [expr {$yc + $wq + 0.30}]   ;# gate bars
    set qstrap {}
    # side -1 west, +1 east; the west halves have a source at their west end and a drain at
    # their east end, the east halves the mirror image
    foreach side {-1 1} {
        foreach d {a b} {
            # a outer, b inner on both sides
            set xin [expr {$d eq "a" ? $xwo : $xwi}]
            if {$side == -1} {
                set xw0 [expr {$xc - $xin - $wqw}]
            } else {
                set xw0 [expr {$xc + $xin}]
            }
            set xw1 [expr {$xw0 + $wqw}]
            set x [expr {$xw0 + 0.5}]
            set qd {}
            lappend qd [mos p $wq 1 $x $yc l $lq topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
            set x [expr {$x + $wqd + $gap}]
            set m [mos p $wq 5 $x $yc l $lq topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
            set x [expr {$x + $wqu + $gap}]
            lappend qd [mos p $wq 1 $x $yc l $lq topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
            set k 0
            set scols {}
            foreach c [dict get $m cx] {
                set src [expr {($k % 2 == 0) == ($side == -1)}]
                if {$src} {
                    # source: Metal1 down to the well's tie row (the bulk), and up to its trunk
                    p m1 [expr {$c - 0.13}] [expr {$ypt1 - 0.1}] [expr {$c + 0.13}] [expr {$yc + 0.4}]
                    vstack $c $yds 1 3
                    lappend scols $c
                } else {
                    vstack $c [dict get $ycf $d] 1 3
                    dict lappend fx $d $c
                }
                incr k
            }
            # the short source trunk (da or db) and its Metal4 strap's foot, mid-unit
            set xm [expr {([dict get $m x0] + [dict get $m x1]) / 2.0}]
            p m3 [expr {[lindex $scols 0] - 0.145}] [expr {$yds - 0.15}] [expr {[lindex $scols end] + 0.145}] [expr {$yds + 0.15}]
            lappend qstrap [list $d $xm]
            # dummies: gate (south), drain and source joined on Metal1 and down to the tie row
            foreach q $qd {
                p m1 [expr {[dict get $q x0] + 0.02}] [expr {$ypt1 - 0.1}] [expr {[dict get $q x1] - 0.02}] [expr {$yc + 0.3}]
            }
            # the gate line's extent
            lappend qgx [lindex [dict get $m cx] 0] [lindex [dict get $m cx] end]
            tie n [expr {$xw0 + 0.5}] $ypt0 [expr {$xw1 - 0.5}] $ypt1
            p nwell $xw0 $ypw0 $xw1 $ypw1
        }
    }
    # gate line vbp_pc over the whole band (Metal1, over the units' gate bars), labelled
    set qgx [lsort -real $qgx]
    p m1 [lindex $qgx 0] $qgy0 [lindex $qgx end] $qgy1
    pin vbp_pc m1 [lindex $qgx 0] $qgy0 [expr {[lindex $qgx 0] + 1.0}] $qgy1

    # fa and fb trunks over the whole band, alike; the ports at the sink cascodes' east end
    set fx0 [lindex [lsort -real [concat [dict get $fx a] [dict get $fx b]]] 0]
    set fx1 [lindex [lsort -real [concat [dict get $fx a] [dict get $fx b]]] end]
    foreach d {a b} net {fa fb} {
        set y [dict get $ycf $d]
        p m3 [expr {$fx0 - 0.145}] [expr {$y - 0.15}] [expr {$fx1 + 0.145}] [expr {$y + 0.15}]
        pin $net m3 [expr {[lindex $cmids end] - 0.355}] [expr {$y - 0.15}] [expr {[lindex $cmids end] + 0.145}] [expr {$y + 0.15}]
    }
    # ka and kb trunks
    foreach d {a b} {
        set xs [lsort -real [dict get $kx $d]]
        set y [dict get $yk $d]
        p m3 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.15}]
    }
    # the sinks' and the cascodes' Metal2 stripes cross between the two trunks: keep them apart
    foreach s1 $stripes {
        foreach s2 $stripes {
            lassign $s1 x1 a1 b1
            lassign $s2 x2 a2 b2
            if {$x1 < $x2 && $x2 - $x1 < 0.41 && [expr {min($b1,$b2) > max($a1,$a2) - 0.5}]} {
                error "ota_in: Metal2 stripes at $x1 and $x2 too close"
            }
        }
    }

    # ---- tail: self-cascode on the axis, in its own well ----
    set wt 9.4
    set wta [expr {0.3 + 4 * (2.0 + 0.38)}]
    set wtb [expr {0.3 + 4 * (0.5 + 0.38)}]
    set xta [expr {$xc - ($wta + $gap + $wtb) / 2.0}]
    set ta [mos p $wt 4 $xta $yt l 2.0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    set tb [mos p $wt 4 [expr {[dict get $ta x1] + $gap}] $yt l 0.5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    set yntl [expr {$yt + 2.0}]; set ytl [expr {$yt + 5.0}]
    set k 0
    foreach c [dict get $ta cx] {
        if {$k % 2 == 0} {
            p m1 [expr {$c - 0.13}] [expr {$yt + $wt - 0.1}] [expr {$c + 0.13}] [expr {$yv0 + 0.1}]
        } else {
            vstack $c $yntl 1 3
        }
        incr k
    }
    set k 0
    foreach c [dict get $tb cx] {
        vstack $c [expr {$k % 2 == 0 ? $yntl : $ytl}] 1 3
        incr k
    }
    p m3 [expr {[lindex [dict get $ta cx] 1] - 0.145}] [expr {$yntl - 0.15}] [expr {[lindex [dict get $tb cx] end] + 0.145}] [expr {$yntl + 0.15}]
    p m3 [expr {$xc - 0.3}] [expr {$ytl - 0.3}] [expr {[lindex [dict get $tb cx] 3] + 0.145}] [expr {$ytl + 0.3}]
    set xt0 [dict get $ta x0]; set xt1 [dict get $tb x1]
    pin vbp_tail m1 [lindex [dict get $ta cx] 0] [expr {$yt - 0.30}] [lindex [dict get $tb cx] end] [expr {$yt - 0.14}]
    tie n $xt0 $yv0 $xt1 $yv1
    p nwell [expr {$xt0 - 0.5}] $ynw [expr {$xt1 + 0.5}] $ynt

    # ---- loads: one diffusion, 8 fingers, drains a b b a, a dummy at each end, own well ----
    set ll 3.0; set wl 8.0
    set wlm [expr {0.3 + 8 * ($ll + 0.38)}]
    set wld [expr {0.3 + ($ll + 0.38)}]
    set xl1 $xp1
    set xl0 [expr {$xl1 - $wlm - 2 * $wld - 2 * $gap}]
    set ldl [mos p $wl 1 $xl0 $yt l $ll topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set lm [mos p $wl 8 [expr {$xl0 + $wld + $gap}] $yt l $ll topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    set ldr [mos p $wl 1 [expr {$xl1 - $wld}] $yt l $ll topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    foreach d [list $ldl $ldr] {
        p m1 [expr {[dict get $d x0] + 0.02}] [expr {$yt + $wl - 0.3}] [expr {[dict get $d x1] - 0.02}] [expr {$yv0 + 0.1}]
    }
    set ltrk [dict create a [expr {$yt + 2.5}] b [expr {$yt + 5.5}]]
    set lpat {a b b a}
    set k 0
    foreach c [dict get $lm cx] {
        if {$k % 2 == 0} {
            p m1 [expr {$c - 0.13}] [expr {$yt + $wl - 0.1}] [expr {$c + 0.13}] [expr {$yv0 + 0.1}]
        } else {
            vstack $c [dict get $ltrk [lindex $lpat [expr {$k / 2}]]] 1 3
        }
        incr k
    }
    set lc1 [lindex [dict get $lm cx] 1]; set lc7 [lindex [dict get $lm cx] 7]
    foreach d {a b} net {la lb} {
        set y [dict get $ltrk $d]
        p m3 [expr {$lc1 - 0.145}] [expr {$y - 0.15}] [expr {$lc7 + 0.145}] [expr {$y + 0.15}]
        pin $net m3 [expr {$lc7 - 0.355}] [expr {$y - 0.15}] [expr {$lc7 + 0.145}] [expr {$y + 0.15}]
    }
    pin vctl m1 [lindex [dict get $lm cx] 0] [expr {$yt - 0.30}] [lindex [dict get $lm cx] end] [expr {$yt - 0.14}]
    tie n $xl0 $yv0 $xl1 $yv1
    p nwell [expr {$xl0 - 0.5}] $ynw [expr {$xl1 + 0.5}] $ynt
    # one vdd rail over both wells
    p m1 $xt0 $yv0 $xl1 $yv1
    pin vdd m1 $xt0 $yv0 [expr {$xt0 + 0.5}] $yv1

    # ---- Metal4 on the axis ----
    # tail strap: the tail's drain trunk, the pair's north tie, both rows' tail trunks, south tie
    p m4 [expr {$xc - 0.2}] [expr {$ytb0}] [expr {$xc + 0.2}] [expr {$ytl + 0.3}]
    v3 $xc $ytl
    vstack $xc [expr {($ytt0 + $ytt1) / 2.0}] 1 4
    v3 $xc [expr {$ya2 + $dyt}]
    v3 $xc [expr {$ya1 + $dyt}]
    vstack $xc [expr {($ytb0 + $ytb1) / 2.0}] 1 4
    # da and db straps, alike: one over each pair cascode half, from its source trunk to the
    # pair's upper trunk, landing on its own trunk in both rows
    set yf0 [expr {$yds - 0.25}]
    set yf1 [expr {$ya2 + $dyb + 0.25}]
    foreach q $qstrap {
        lassign $q d xf
        p m4 [expr {$xf - 0.15}] $yf0 [expr {$xf + 0.15}] $yf1
        v3 $xf $yds
        v3 $xf [expr {$ya1 + [dict get $ptrk $d]}]
        v3 $xf [expr {$ya2 + [dict get $ptrk $d]}]
    }
}

# ---- main --------------------------------------------------------------------------------
set blocks {chop_tg drv_ch ota_in}
# ---- quad_n, quad_p: the commutating quads (cells/quad_n.sp, cells/quad_p.sp) ---------------

# [mos] at any gate length: the same device, with its geometry for l (the kit's generator puts
# the contact columns l + 0.38 apart, the first 0.15 in from the Activ edge, the gates halfway
# between; Activ width 0.3 + nf (l + 0.38)). Returns the same dict as [mos].
proc mosg {kind w nf l x y args} {
    mos $kind $w $nf $x $y l $l {*}$args
    set pitch [expr {$l + 0.38}]
    set cx {}; set gx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cx [g5 [expr {$x + 0.15 + $pitch * $k}]] }
    for {set k 0} {$k < $nf} {incr k} { lappend gx [g5 [expr {$x + 0.15 + $pitch * ($k + 0.5)}]] }
    return [dict create x0 $x y0 $y x1 [g5 [expr {$x + 0.3 + $pitch * $nf}]] \
        y1 [g5 [expr {$y + $w}]] cx $cx gx $gx]
}

# One quad, its four devices as one row of fingers on one Activ (the generator's device with
# separate gates), so that neighbouring fingers share their diffusion column:
#   kind n/p; w: one finger's width; l; cols: the nf + 1 columns' nets, west to east; gates:
#   the nf fingers' gate nets; tracks: the Metal3 trunks over the Activ, south to north; body:
#   the tie rows' net (vss: P+ in the substrate; vdd: N+ in the well).
# Floorplan, south to north: tie row, g2 trunk (Metal2), the row, g1 trunk (Metal2), tie row.
# Every finger has its gate contacted at both ends (the generator's bars); g1 fingers are
# joined at the north end and g2 fingers at the south end, each by a Metal1 stub and a Via1 to
# its trunk, so that the two gate lines are mirror images across the row's axis, the same
# length (both trunks run the whole row), with the same stubs and vias and the same number of
# the other line's bare bars beside them. Every column carries the generator's Metal2 stripe
# over its whole height; a Via2 drops it onto its net's trunk, and the trunks run the row's
# length, pins at the west end. A one-finger dummy at each row end (gate, drain and source on
# the body, joined by Metal1 to both tie rows) gives the end fingers poly and diffusion beside
# them.
proc draw_quad {name kind w nf l cols gates tracks body} {
    new_block $name
    set gap 0.5                        ;# Activ to Activ, dummy to row
    set pitch [expr {$l + 0.38}]
    set dw [expr {0.3 + $pitch}]       ;# a one-finger dummy's Activ width
    set xs 0.6                         ;# west dummy's Activ
    set y0 2.5                         ;# Activ bottom of the row
    set y1 [expr {$y0 + $w}]
    set ysg [expr {$y0 - 0.75}]        ;# g2 trunk (south), centre
    set yng [expr {$y1 + 0.75}]        ;# g1 trunk (north), centre
    set yts0 [expr {$y0 - 1.9}]; set yts1 [expr {$y0 - 1.4}]   ;# south tie row
    set ytn0 [expr {$y1 + 1.4}]; set ytn1 [expr {$y1 + 1.9}]   ;# north tie row
    set dummies {}
    lappend dummies [mosg $kind $w 1 $l $xs $y0 topc 1 botc 1 viasrc 0 viadrn 0]
    set x0 [expr {$xs + $dw + $gap}]
    set m [mosg $kind $w $nf $l $x0 $y0 topc 1 botc 1 conn_gates 0]
    set x1 [dict get $m x1]
    set d [mosg $kind $w 1 $l [expr {$x1 + $gap}] $y0 topc 1 botc 1 viasrc 0 viadrn 0]
    lappend dummies $d
    set xe [dict get $d x1]
    # dummies: Metal1 over both ends (gate bars and columns) and on to both tie rows
    foreach d $dummies {
        set a [expr {[dict get $d x0] + 0.02}]; set b [expr {[dict get $d x1] - 0.02}]
        p m1 $a $yts0 $b [expr {$y0 + 0.3}]
        p m1 $a [expr {$y1 - 0.3}] $b $ytn1
    }
    # gates: g1 north, g2 south (Metal1 stub from the generator's bar, Via1 onto the trunk)
    foreach gx [dict get $m gx] net $gates {
        if {$net eq "g1"} {
            p m1 [expr {$gx - 0.15}] [expr {$y1 + 0.14}] [expr {$gx + 0.15}] [expr {$yng + 0.2}]
            v1 $gx $yng
        } else {
            p m1 [expr {$gx - 0.15}] [expr {$ysg - 0.2}] [expr {$gx + 0.15}] [expr {$y0 - 0.14}]
            v1 $gx $ysg
        }
    }
    foreach y [list $yng $ysg] net {g1 g2} {
        p m2 $xs [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        pin $net m2 $xs [expr {$y - 0.2}] [expr {$xs + 0.5}] [expr {$y + 0.2}]
    }
    # source and drain trunks over the row (Metal3), evenly spaced; Via2 from each column
    set n [llength $tracks]
    set tw [expr {min(0.5, $w / $n - 0.5)}]
    set ty [dict create]
    set k 0
    foreach net $tracks {
        dict set ty $net [g5 [expr {$y0 + $w * ($k + 0.5) / $n}]]
        incr k
    }
    foreach cx [dict get $m cx] net $cols { v2 $cx [dict get $ty $net] }
    set xt [expr {[lindex [dict get $m cx] end] + 0.145}]
    foreach net $tracks {
        set y [dict get $ty $net]
        p m3 $xs [expr {$y - $tw / 2}] $xt [expr {$y + $tw / 2}]
        pin $net m3 $xs [expr {$y - $tw / 2}] [expr {$xs + 0.5}] [expr {$y + $tw / 2}]
    }
    # tie rows across the block
    set tk [expr {$body eq "vss" ? "p" : "n"}]
    tie $tk $xs $yts0 $xe $yts1
    tie $tk $xs $ytn0 $xe $ytn1
    if {$kind eq "p"} {
        p nwell [expr {$xs - 0.31}] [expr {$yts0 - 0.31}] [expr {$xe + 0.31}] [expr {$ytn1 + 0.31}]
    }
    pin $body m1 $xs $yts0 [expr {$xs + 0.5}] $yts1
}

# quad_n: two 8 um fingers a device (cells/quad_n.sp), eight fingers in one row, devices
# A = ap (fa->o1p, g1), B = an (fa->o1n, g2), C = bn (fb->o1n, g1), D = bp (fb->o1p, g2) in the
# order A B C D D C B A: each device's two fingers sit at equal distances from the row's
# centre, so all four share one centroid, and each device has one finger of each orientation
# (drain west, drain east). Columns o1p fa o1n fb o1p fb o1n fa o1p: fa and fb two inner
# columns each (the same diffusion), o1p the two row ends and the centre.
proc draw_quad_n {} {
    draw_quad quad_n n 8.0 8 2.0 \
        {o1p fa o1n fb o1p fb o1n fa o1p} \
        {g1 g2 g1 g2 g2 g1 g2 g1} \
        {o1p fa fb o1n} vss
}

# quad_p: four 8 um fingers a device (cells/quad_p.sp), sixteen fingers in one row, in the
# order B A D C C D A B B A D C C D A B (A = ap: la->o1p g1, B = an: la->o1n g2, C = bn:
# lb->o1n g1, D = bp: lb->o1p g2): one centroid for all four, two fingers of each orientation a
# device. Columns from o1n: la and lb four inner columns each; the ends and the odd column are
# o1n here (quad_n gives its odd column to o1p, so o1p and o1n carry about the same diffusion in
# the core).
proc draw_quad_p {} {
    set half {o1n la o1p lb o1n lb o1p la}
    draw_quad quad_p p 8.0 16 2.0 \
        [concat $half $half o1n] \
        {g2 g1 g2 g1 g1 g2 g1 g2 g2 g1 g2 g1 g1 g2 g1 g2} \
        {o1p la lb o1n} vdd
}

# ---- drv_qn, drv_qp: the quads' gate drivers (cells/drv_qn.sp, cells/drv_qp.sp) -------------
# One row, standard-cell fashion as drv_ch: vss rail and P+ tie (south), NMOS (Activ tops
# aligned), a wiring channel, PMOS in one well (Activ bottoms aligned), N+ tie and vdd rail
# (north); one column a device pair, gates joined by Metal1 across the channel. The lane that
# makes x1 (and g2) is drawn west of the centre; the lane that makes x2 (and g1) is its mirror
# image east of it: every device, stripe, via and track of one lane is the other's reflected, so
# both feedback delays, and with them the overlap at both transitions, see the same wiring.
# Only the two cross wires d1 and d2 (each lane's delayed output to the other lane's NOR) cannot
# be mirrored onto one track, since each crosses the centre: they run on two neighbouring
# tracks of equal length.
# A column spec (lane 1, west to east): name, gate net, via offset from the gate (the via stack
# onto the gate's track sits where no drain stripe runs), NMOS {w nf l nets} and PMOS {w nf l
# nets}, nets one a diffusion column, west to east: vss / vdd (Metal1 to the rail), - (none,
# or a Metal1 jumper given apart), or a net of the channel (a Metal2 stripe onto its Metal3
# track; one stripe across the channel where NMOS and PMOS columns share the net).
# Channel tracks (Metal3), from south: a list of track names; each net names its track.

# Lane 2's names for lane 1's nets.
proc drvq_swap {net} {
    set map {x1 x2 x2 x1 e1 e2 e2 e1 d1 d2 d2 d1 q1 q2 q2 q1 g1 g2 g2 g1 x1b x2b x2b x1b}
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return $net
}

proc draw_drv_q {name cols jumpers tracks trackof} {
    new_block $name
    set gap 1.0                          ;# Activ to Activ between columns
    set yr0 0.3; set yr1 0.8             ;# vss rail and tie
    set wnmax 0.0; set wpmax 0.0
    foreach c $cols {
        set wnmax [expr {max($wnmax, [lindex [dict get $c n] 0])}]
        set wpmax [expr {max($wpmax, [lindex [dict get $c p] 0])}]
    }
    set ynt [expr {$yr1 + 0.4 + $wnmax}] ;# NMOS Activ tops
    set ty [dict create]
    set k 0
    foreach t $tracks { dict set ty $t [g5 [expr {$ynt + 0.75 + 0.6 * $k}]]; incr k }
    set ypb [expr {$ynt + 0.75 + 0.6 * ($k - 1) + 0.65}]   ;# PMOS Activ bottoms
    set yv0 [expr {$ypb + $wpmax + 0.5}]; set yv1 [expr {$yv0 + 0.5}]   ;# vdd rail and tie
    # lane 1's column positions (west edges), and the centre line
    set xstart 0.9
    set x $xstart
    set xs {}
    foreach c $cols {
        lappend xs $x
        set wmax 0.0
        foreach r {n p} {
            lassign [dict get $c $r] w nf l
            set wmax [expr {max($wmax, 0.3 + $nf * ($l + 0.38))}]
        }
        set x [expr {$x + $wmax + $gap}]
    }
    set xm [expr {$x - $gap / 2.0}]
    set txs [dict create]                ;# x positions joined on each channel net
    set pins {}
    foreach lane {1 2} {
        set dev [dict create]            ;# name,row -> generator dict
        foreach c $cols x0 $xs {
            set cname [dict get $c name]
            set gnet [dict get $c gate]
            set gv [dict get $c gvia]
            if {$lane == 2} { set gnet [drvq_swap $gnet]; set gv [expr {-$gv}] }
            set colnet [dict create]     ;# physical column x -> {row net}
            foreach r {n p} {
                lassign [dict get $c $r] w nf l nets
                set wa [expr {0.3 + $nf * ($l + 0.38)}]
                if {$lane == 2} {
                    set xa [expr {2 * $xm - $x0 - $wa}]
                    set pn {}
                    foreach net [lreverse $nets] { lappend pn [drvq_swap $net] }
                    set nets $pn
                } else {
                    set xa $x0
                }
                # the generator's Via1 and Metal2 on the columns that carry a stripe
                set vd 0; set vs 0; set k 0
                foreach net $nets {
                    if {$net ni {vss vdd -}} { if {$k % 2 == 0} {set vd 100} else {set vs 100} }
                    incr k
                }
                if {$r eq "n"} {
                    set m [mosg n $w $nf $l $xa [expr {$ynt - $w}] topc 1 botc 0 viadrn $vd viasrc $vs]
                } else {
                    set m [mosg p $w $nf $l $xa $ypb topc 0 botc 1 viadrn $vd viasrc $vs]
                }
                dict set dev $cname,$r $m
                foreach cx [dict get $m cx] net $nets {
                    dict set colnet $cx [concat [expr {[dict exists $colnet $cx] ? [dict get $colnet $cx] : {}}] $r $net]
                    if {$r eq "n" && $net ni {vss -} && $w < 0.6} {
                        # the generator's Metal1 on a narrow column is under M1.d (0.09 um2)
                        p m1 [expr {$cx - 0.15}] [expr {$ynt - $w - 0.1}] [expr {$cx + 0.15}] [expr {$ynt - 0.05}]
                    }
                }
            }
            set n [dict get $dev $cname,n]
            set pm [dict get $dev $cname,p]
            # diffusion columns: rails, stripes
            dict for {cx rn} $colnet {
                set nn -; set pp -
                foreach {r net} $rn { if {$r eq "n"} {set nn $net} else {set pp $net} }
                if {$nn eq "vss"} {
                    p m1 [expr {$cx - 0.13}] [expr {$yr1 - 0.05}] [expr {$cx + 0.13}] [expr {[dict get $n y0] + 0.2}]
                }
                if {$pp eq "vdd"} {
                    p m1 [expr {$cx - 0.13}] [expr {[dict get $pm y1] - 0.2}] [expr {$cx + 0.13}] [expr {$yv0 + 0.05}]
                }
                set nt [expr {$nn ni {vss -}}]
                set pt [expr {$pp ni {vdd -}}]
                if {$nt && $pt && $nn eq $pp} {
                    set yt [dict get $ty [dict get $trackof $nn]]
                    p m2 [expr {$cx - 0.1}] [expr {$ynt - 0.2}] [expr {$cx + 0.1}] [expr {$ypb + 0.2}]
                    v2 $cx $yt
                    dict lappend txs $nn $cx
                } else {
                    if {$nt} {
                        set yt [dict get $ty [dict get $trackof $nn]]
                        p m2 [expr {$cx - 0.1}] [expr {$ynt - 0.2}] [expr {$cx + 0.1}] [expr {$yt + 0.145}]
                        v2 $cx $yt
                        dict lappend txs $nn $cx
                    }
                    if {$pt} {
                        set yp [dict get $ty [dict get $trackof $pp]]
                        if {$nt && $yp - $yt < 0.5} { error "$name $cname: stripes of $nn and $pp meet at x $cx" }
                        p m2 [expr {$cx - 0.1}] [expr {$yp - 0.145}] [expr {$cx + 0.1}] [expr {$ypb + 0.2}]
                        v2 $cx $yp
                        dict lappend txs $pp $cx
                    }
                }
            }
            # gate: Metal1 from the NMOS gate contact to the PMOS's, at the NMOS gate's centre;
            # the via stack onto the gate's track gv beside it, joined by a Metal1 landing
            set gc [lindex [dict get $n gx] 0]
            if {[lindex [dict get $c n] 1] > 1} {
                set gc [expr {([dict get $n x0] + [dict get $n x1]) / 2.0}]
            }
            p m1 [expr {$gc - 0.13}] [expr {$ynt + 0.14}] [expr {$gc + 0.13}] [expr {$ypb - 0.14}]
            set gy [dict get $ty [dict get $trackof $gnet]]
            set vx [expr {$gc + $gv}]
            if {$gv != 0} {
                set a [expr {min($gc - 0.13, $vx - 0.15)}]; set b [expr {max($gc + 0.13, $vx + 0.15)}]
                p m1 $a [expr {$gy - 0.2}] $b [expr {$gy + 0.2}]
            }
            v12 $vx $gy
            dict lappend txs $gnet $vx
        }
        # jumpers: Metal1 across a gap between two columns of one row, halfway up the Activ
        foreach j $jumpers {
            lassign $j r ca ka cb kb
            set da [dict get $dev $ca,$r]; set db [dict get $dev $cb,$r]
            if {$lane == 2} {
                # mirrored devices: column k of lane 1 is column nf - k here
                set ka [expr {[llength [dict get $da cx]] - 1 - $ka}]
                set kb [expr {[llength [dict get $db cx]] - 1 - $kb}]
            }
            set xa [lindex [dict get $da cx] $ka]; set xb [lindex [dict get $db cx] $kb]
            set ym [expr {([dict get $da y0] + [dict get $da y1]) / 2.0}]
            p m1 [expr {min($xa, $xb) - 0.13}] [expr {$ym - 0.15}] [expr {max($xa, $xb) + 0.13}] [expr {$ym + 0.15}]
        }
    }
    # channel tracks (Metal3): each net from its first to its last stripe or via
    dict for {net xl} $txs {
        set xl [lsort -real $xl]
        set y [dict get $ty [dict get $trackof $net]]
        set a [expr {[lindex $xl 0] - 0.145}]; set b [expr {[lindex $xl end] + 0.145}]
        p m3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        if {$net in {q1 q2}} {
            pin $net m3 [expr {[lindex $xl 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xl 0] + 0.3}] [expr {$y + 0.15}]
        } elseif {$net in {g1 g2}} {
            pin $net m3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        } elseif {$net in {vcasn vcasp}} {
            pin $net m3 [expr {$xm - 0.3}] [expr {$y - 0.15}] [expr {$xm + 0.3}] [expr {$y + 0.15}]
        }
    }
    set xend [expr {2 * $xm - $xstart}]
    tie p $xstart $yr0 $xend $yr1
    tie n $xstart $yv0 $xend $yv1
    p nwell [expr {$xstart - 0.31}] [expr {$ypb - 0.31}] [expr {$xend + 0.31}] [expr {$yv1 + 0.31}]
    pin vss m1 $xstart $yr0 [expr {$xstart + 0.5}] $yr1
    pin vdd m1 $xstart $yv0 [expr {$xstart + 0.5}] $yv1
}

# drv_qn, lane 1 (x1, g2), west to east: output stage o2 (g2 = NOT x1; PMOS 2 x 3u from vcasn,
# NMOS 3u), the NOR's two columns (n1a: q2; n1b: d2; NMOS drains joined and PMOS series node p1
# by Metal1 jumpers), the two starved inverters (x1 -> e1 -> d1, L 1.4 um).
# Tracks from south: pins (o), x, e, d1, d2, vcasn (beside the PMOS that it feeds).
proc draw_drv_qn {} {
    set cols {
        {name o2  gate x1 gvia -0.755 n {3.0 1 0.13 {g2 vss}}  p {3.0 2 0.13 {g2 vcasn g2}}}
        {name n1a gate q2 gvia -0.3   n {0.5 1 0.13 {vss x1}}  p {2.0 1 0.13 {vdd -}}}
        {name n1b gate d2 gvia -0.3   n {0.5 1 0.13 {- vss}}   p {2.0 1 0.13 {- x1}}}
        {name da1 gate x1 gvia 0      n {0.3 1 1.4 {e1 vss}}   p {0.6 1 1.4 {e1 vdd}}}
        {name db1 gate e1 gvia 0      n {0.3 1 1.4 {d1 vss}}   p {0.6 1 1.4 {d1 vdd}}}
    }
    set jumpers {{n n1a 1 n1b 0} {p n1a 1 n1b 0}}
    set trackof {g1 o g2 o q1 o q2 o x1 x x2 x e1 e e2 e d1 d1 d2 d2 vcasn vcasn}
    draw_drv_q drv_qn $cols $jumpers {o x e d1 d2 vcasn} $trackof
}

# drv_qp, lane 1 (x1, g2), west to east: output stage o2 (g2 = NOT x1b; PMOS 2 x 3u from vdd,
# NMOS 2 x 7.5u onto vcasp; the gate's via stack on the middle column, which carries no stripe
# across the channel), the complement i1 (x1 -> x1b), the NOR (as in drv_qn), the two starved
# inverters (L 1.8 um). Tracks from south: vcasp (beside the NMOS that it feeds), pins (o), x,
# then x1b and e1 on one track (their spans do not meet), d1, d2.
proc draw_drv_qp {} {
    set cols {
        {name o2  gate x1b gvia 0      n {7.5 2 0.13 {g2 vcasp g2}} p {3.0 2 0.13 {g2 vdd g2}}}
        {name i1  gate x1  gvia 0.3    n {1.0 1 0.13 {x1b vss}}  p {2.0 1 0.13 {x1b vdd}}}
        {name n1a gate q2  gvia -0.3   n {0.5 1 0.13 {vss x1}}   p {2.0 1 0.13 {vdd -}}}
        {name n1b gate d2  gvia -0.3   n {0.5 1 0.13 {- vss}}    p {2.0 1 0.13 {- x1}}}
        {name da1 gate x1  gvia 0      n {0.3 1 1.8 {e1 vss}}    p {0.6 1 1.8 {e1 vdd}}}
        {name db1 gate e1  gvia 0      n {0.3 1 1.8 {d1 vss}}    p {0.6 1 1.8 {d1 vdd}}}
    }
    set jumpers {{n n1a 1 n1b 0} {p n1a 1 n1b 0}}
    set trackof {vcasp vcasp g1 o g2 o q1 o q2 o x1 x x2 x x1b xe x2b xe e1 xe e2 xe d1 d1 d2 d2}
    draw_drv_q drv_qp $cols $jumpers {vcasp o x xe d1 d2} $trackof
}

# ---- main --------------------------------------------------------------------------------
set blocks {chop_tg drv_ch ota_in quad_n quad_p drv_qn drv_qp}
if {[info exists env(CORE_BLOCKS)] && $env(CORE_BLOCKS) ne ""} { set blocks $env(CORE_BLOCKS) }
# A Tcl error would leave Magic at its prompt: report it and exit non-zero instead.
if {[catch {
    foreach b $blocks {
        draw_$b
        write_block $b
    }
} err]} {
    puts stderr "core.tcl: $err"
    exit 1
}
quit -noprompt
