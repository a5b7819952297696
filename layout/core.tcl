set outdir build/layout
file mkdir $outdir
drc off
# um on the 5 nm grid, x east, y north, absolute in the block
units microns
box values 0 0 0 0

# ---- COMMON ------------------------------------------------------------------------------
# Metal1: devices to their gates and rails. Metal2: source and drain stripes (vertical).
# Metal3: the block's nets and pins (horizontal).

# Snap to the grid
proc g5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# Paint a box
proc p {layer x1 y1 x2 y2} {
    box values [g5 [expr {min($x1,$x2)}]]um [g5 [expr {min($y1,$y2)}]]um \
        [g5 [expr {max($x1,$x2)}]]um [g5 [expr {max($y1,$y2)}]]um
    paint $layer
}

# One-cut vias on (x, y), the kit's enclosures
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
# Via1 on via2, with Metal2 enough for M2.d (0.144 um2)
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
# Via stack from Metal<from> to Metal<to>, a 0.29 x 0.5 pad between (M2.d, M3.d: 0.144 um2)
proc vstack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        v$m $x $y
        if {$m > $from} {
            p m$m [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
        }
    }
}

# Port label on metal, named as in cells/BLOCK.sp
proc pin {name layer x1 y1 x2 y2} {
    p $layer $x1 $y1 $x2 $y2
    box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    label $name c $layer
    port make
}

# Tie row under a Metal1 rail: P+ on vss beside every NMOS, N+ on vdd in every well. The caller
# paints the well.
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set d psd; set c psc} else {set d nsd; set c nsc}
    p $d $x1 $y1 $x2 $y2
    p $c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    p m1 $x1 $y1 $x2 $y2
}

# One MOS from the kit's generator, Activ's lower-left corner at (x, y)
# w is one finger's width (cells give W = w x ng); l is 0.13 unless given in args. Returns
# x0 y0 x1 y1 (Activ), cx (contact columns, west to east: drain, source, drain ...; viasrc puts
# Via1 and Metal2 on the odd ones) and gx (gates). The gate bar's Metal1 runs 0.14 to 0.30
# beyond the Activ (0.115 to 0.325 with viagate, which adds a Metal2 bar at 0.075 to 0.365).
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
    # The generator's own geometry (ihp-sg13g2-fet.tcl): columns L + 0.38 apart, the first 0.15
    # in from the Activ edge, gates halfway between
    set pitch [expr {[dict get $par l] + 0.38}]
    set cx {}; set gx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cx [g5 [expr {$x + 0.15 + $pitch * $k}]] }
    for {set k 0} {$k < $nf} {incr k} { lappend gx [g5 [expr {$x + 0.15 + $pitch * ($k + 0.5)}]] }
    return [dict create x0 $x y0 $y x1 [g5 [expr {$x + 0.3 + $pitch * $nf}]] \
        y1 [g5 [expr {$y + $w}]] cx $cx gx $gx]
}

# Block start and end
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

# ---- CHOP_TG (cells/chop_tg.sp) ----------------------------------------------------------
# Phase trunks south, NMOS row west and PMOS row east, ties, signal trunks north
proc draw_chop_tg {} {
    new_block chop_tg
    set gap 0.66          ;# Activ to Activ in a row: the same for every device and dummy
    # W = 4 x 10u NMOS, 4 x 12u PMOS, D S D S D (Wp = 1.2 Wn: charge balance)
    set wn 10.0; set wp 12.0
    set y0 4.3            ;# Activ bottom of every device
    # Phase trunks (Metal2, 0.4 wide), from the devices down: ph1 ph2 ph1_b ph2_b
    set ty [dict create ph1 3.2 ph2 2.4 ph1_b 1.6 ph2_b 0.8]
    # Signal trunks (Metal3, 0.5 wide), from the devices up: the b side (Cin, summing nodes)
    # farthest from the phases
    set sy [dict create a_p 18.4 a_n 19.3 b_p 20.2 b_n 21.1]
    set ytie0 16.9; set ytie1 17.4
    set xl 0.3; set xr 31.3    ;# trunk extent = block width

    # Gates in the order ph1 ph2 ph2 ph1 along each row
    set devs {pp {a_p b_p ph1} pn {a_p b_n ph2} np {a_n b_p ph2} nn {a_n b_n ph1}}
    # NMOS row from x = 0.6, PMOS row from x = 16.38 (N+ Activ to the well 1.19, NW.d 0.31)
    foreach {kind xstart w gsuffix} [list n 0.6 $wn "" p 16.38 $wp _b] {
        set x $xstart
        # West dummy: the end devices get the same neighbours as the inner ones
        set d [mos $kind $w 1 $x $y0 topc 0 botc 1 viasrc 0 viadrn 0]
        lappend dummies [list $kind $d]
        set x [expr {[dict get $d x1] + $gap}]
        foreach {name nets} $devs {
            lassign $nets na nb ph
            set m [mos $kind $w 4 $x $y0 topc 0 botc 1]
            # Drains (columns 0 2 4) to a, sources (1 3) to b, up to the trunks
            set k 0
            foreach cx [dict get $m cx] {
                set net [expr {$k % 2 == 0 ? $na : $nb}]
                set yt [dict get $sy $net]
                p m2 [expr {$cx - 0.1}] [expr {[dict get $m y1] - 0.3}] [expr {$cx + 0.1}] [expr {$yt + 0.145}]
                v2 $cx $yt
                incr k
            }
            # Gate down to its phase trunk
            set xc [expr {([dict get $m x0] + [dict get $m x1]) / 2.0}]
            set yph [dict get $ty $ph$gsuffix]
            p m1 [expr {$xc - 0.15}] [expr {$y0 - 0.3}] [expr {$xc + 0.15}] [expr {$yph - 0.15}]
            v1 $xc $yph
            set x [expr {[dict get $m x1] + $gap}]
        }
        # East dummy
        set d [mos $kind $w 1 $x $y0 topc 0 botc 1 viasrc 0 viadrn 0]
        lappend dummies [list $kind $d]
        set xend [dict get $d x1]
        # Tie row over the whole row
        tie [expr {$kind eq "n" ? "p" : "n"}] $xstart $ytie0 $xend $ytie1
        if {$kind eq "p"} {
            # One well over the PMOS row and its tie: NW.c 0.31 round P+ Activ, NW.e 0.24 round the tie
            p nwell [expr {$xstart - 0.31}] [expr {$y0 - 0.31}] [expr {$xend + 0.31}] [expr {$ytie1 + 0.31}]
            set pvdd [list $xstart $xend]
        } else {
            set pvss [list $xstart $xend]
        }
    }
    # Dummies: every terminal on the rail
    foreach kd $dummies {
        lassign $kd kind d
        set x0 [dict get $d x0]; set x1 [dict get $d x1]
        p m1 [expr {$x0 + 0.02}] [expr {$y0 - 0.3}] [expr {$x1 - 0.02}] [expr {$y0 + 0.3}]
        p m1 [expr {$x0 + 0.02}] [expr {[dict get $d y1] - 0.3}] [expr {$x1 - 0.02}] [expr {$ytie0 + 0.1}]
    }
    # Trunks and pins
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

# ---- DRV_CH (cells/drv_ch.sp) ------------------------------------------------------------
# One row as standard cells: NMOS south, a wiring channel, PMOS north in one well. One column a
# device pair; phase 1's lane west, phase 2's east, alike.
proc draw_drv_ch {} {
    new_block drv_ch
    set gap 1.0                ;# Activ to Activ between columns
    set yr0 0.3; set yr1 0.8   ;# vss rail and tie
    set ynt 3.2                ;# NMOS Activ tops
    set ypb 6.4                ;# PMOS Activ bottoms
    set yv0 10.9; set yv1 11.4 ;# vdd rail and tie
    # Channel tracks (Metal3): x y z, and o for the pins
    set trk [dict create x [expr {$ynt + 0.75}] y [expr {$ynt + 1.35}] z [expr {$ynt + 1.95}] o [expr {$ynt + 2.55}]]
    # Columns of a lane: name kind wn wp nf gate-net drain-net (inverters) ; tg: x-side z-side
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
        # x positions on each track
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
                # Sources (odd columns) to the rails
                for {set k 1} {$k <= $nf} {incr k 2} {
                    set s [lindex $cx $k]
                    p m1 [expr {$s - 0.13}] [expr {$yr1 - 0.05}] [expr {$s + 0.13}] [expr {[dict get $n y0] + 0.2}]
                    p m1 [expr {$s - 0.13}] [expr {[dict get $pm y1] - 0.2}] [expr {$s + 0.13}] [expr {$yv0 + 0.05}]
                }
                # Drains (even columns) across the channel
                set dx {}
                for {set k 0} {$k <= $nf} {incr k 2} {
                    set d [lindex $cx $k]
                    lappend dx $d
                    if {$wn < 0.6} {
                        # Metal1 pad: the generator's on a 0.3 um drain is under M1.d (0.09 um2)
                        p m1 [expr {$d - 0.15}] [expr {[dict get $n y0] - 0.1}] [expr {$d + 0.15}] [expr {$ynt - 0.05}]
                    }
                    p m2 [expr {$d - 0.1}] [expr {$ynt - 0.2}] [expr {$d + 0.1}] [expr {$ypb + 0.2}]
                }
                # Gate: NMOS to PMOS contact; one finger puts its via stack east, clear of the
                # drain stripe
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
                # Drain to its track, or to the pin strap (which joins a two-finger stage)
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
                # Always-on pass gate tg_dly: both stripes across the channel, x and z
                foreach k {0 1} net [list $gnet $dnet] {
                    set d [lindex $cx $k]
                    p m2 [expr {$d - 0.1}] [expr {$ynt - 0.2}] [expr {$d + 0.1}] [expr {$ypb + 0.2}]
                    v2 $d [dict get $trk $net]
                    dict lappend tx $net $d
                }
                # NMOS gate up the west gap to vdd
                set xw [expr {[dict get $n x0] - $gap / 2.0}]
                p m1 [expr {$xw - 0.15}] [expr {$ynt + 0.14}] [expr {$xc + 0.13}] [expr {$ynt + 0.30}]
                p m1 [expr {$xw - 0.15}] [expr {$ynt + 0.14}] [expr {$xw + 0.15}] [expr {$yv0 + 0.05}]
                # PMOS gate down the east gap to vss
                set xe2 [expr {$xe + $gap / 2.0}]
                p m1 [expr {$xc - 0.13}] [expr {$ypb - 0.30}] [expr {$xe2 + 0.15}] [expr {$ypb - 0.14}]
                p m1 [expr {$xe2 - 0.15}] [expr {$yr1 - 0.05}] [expr {$xe2 + 0.15}] [expr {$ypb - 0.14}]
            }
            set x [expr {$xe + $gap}]
        }
        # Tracks of the lane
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

# ---- OTA_IN (cells/ota_in.sp) ------------------------------------------------------------
# South to north: sinks between two vss rails, ka and kb, the cascode band (sink cascodes on the
# axis xc, pair cascodes beside them), fa and fb, the input pair, then tail and loads under vdd.
# Every contact column has its own Metal1 and meets its trunk through a Via1-Via2 stack.
proc draw_ota_in {} {
    new_block ota_in
    set gap 0.6                    ;# Activ to Activ in a row
    # Pair rows (x): 40 x 10u/2u a side (L = 2u: gds at the fold node)
    set lp 2.0; set wp 10.0
    set pitch [expr {$lp + 0.38}]
    set wu [expr {0.3 + 2 * $pitch}]       ;# a two-finger unit
    set wd [expr {0.3 + $pitch}]           ;# a one-finger dummy
    set xp0 3.0
    set xp1 [expr {$xp0 + 2 * $wd + 20 * $wu + 21 * $gap}]
    set xc [expr {($xp0 + $xp1) / 2.0}]
    set xsp [expr {$xp0 - 1.0}]; set xsn [expr {$xp0 - 2.0}]
    # Rows (y)
    set yr0 0.3; set yr1 0.8              ;# vss rail and P+ tie
    set ys 1.5                            ;# sinks' Activ bottom (0.8 tall)
    set yl0 2.9; set yl1 3.4              ;# second vss rail and P+ tie, LU.b beside every NMOS
    set yk [dict create a 3.95 b 4.65]    ;# ka, kb trunks
    set yc 5.4                            ;# sink and pair cascodes' Activ bottom
    set ycf [dict create a [expr {$yc + 2.0}] b [expr {$yc + 4.0}]]   ;# fa, fb trunks over them
    set ypw0 4.0; set ypw1 16.0           ;# pair cascodes' wells (Activ 5.4 to 15.4)
    set ypt0 4.24; set ypt1 4.74          ;# their N+ tie rows (da, db)
    set yds [expr {$yc + 7.6}]            ;# da, db trunks over them
    # The pair and all north of it: the pair's well 1.9 um (NW.b1 1.8) north of the band's wells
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
    # Pair's contact columns over the middle 40% of each finger, enough for 0.6 uA a finger: the
    # drains' Metal1 beside the gates is most of their wiring. With the trunks below, Cp read
    # 264.0 fF against 278.8 fF with full columns and wider trunks (core_ota_in, typ, extracted,
    # the pair's drains as fold nodes; Design failures, 18). Dummies keep full columns (19).
    set dcov 40
    # Trunks over a pair row from its Activ bottom, inside the columns' 3.03 to 6.97, and the
    # tail trunk's half height
    set dya 3.2; set dyt 5.0; set dyb 6.8
    set htt 0.2
    set ptrk [dict create a $dya b $dyb]

    # ---- Input pair, own well on tail ----
    # Two rows of twenty two-finger units, each a palindrome holding ten of each: one centroid
    # in x and in y. Gates: a contacted south onto sp, b north onto sn (Metal2 lines).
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
        # Dummies on tail
        foreach d $dums {
            p m1 [expr {[dict get $d x0] + 0.02}] [expr {$ya + $wp - 0.3}] [expr {[dict get $d x1] - 0.02}] [expr {$ya + $wp + 0.3}]
            foreach c [dict get $d cx] { vstack $c [expr {$ya + $dyt}] 1 3 }
        }
        # Gate lines to the straps west of the row
        p m2 [expr {$xsp - 0.145}] [expr {$ya - 0.365}] $xe [expr {$ya - 0.075}]
        v2 $xsp [expr {$ya - 0.22}]
        p m2 [expr {$xsn - 0.145}] [expr {$ya + $wp + 0.075}] $xe [expr {$ya + $wp + 0.365}]
        v2 $xsn [expr {$ya + $wp + 0.22}]
        # Trunks: da and db alike, tail over all
        foreach d {a b} {
            set y [expr {$ya + [dict get $ptrk $d]}]
            p m3 [expr {[lindex $mids 0] - 0.145}] [expr {$y - 0.15}] [expr {[lindex $mids end] + 0.145}] [expr {$y + 0.15}]
        }
        set y [expr {$ya + $dyt}]
        p m3 [expr {$xp0 + 0.005}] [expr {$y - $htt}] [expr {$xp1 - 0.005}] [expr {$y + $htt}]
    }
    # sp and sn straps west of the pair, alike in length, with the ports
    p m3 [expr {$xsp - 0.15}] [expr {$ya1 - 0.365}] [expr {$xsp + 0.15}] [expr {$ya2 - 0.075}]
    p m3 [expr {$xsn - 0.15}] [expr {$ya1 + $wp + 0.075}] [expr {$xsn + 0.15}] [expr {$ya2 + $wp + 0.365}]
    set ym [expr {($ya1 + $ya2) / 2.0}]
    pin sp m3 [expr {$xsp - 0.15}] [expr {$ym - 0.3}] [expr {$xsp + 0.15}] [expr {$ym + 0.3}]
    pin sn m3 [expr {$xsn - 0.15}] [expr {$ym + $wp / 2.0 - 0.3}] [expr {$xsn + 0.15}] [expr {$ym + $wp / 2.0 + 0.3}]
    # Well and ties on tail
    tie n $xp0 $ytb0 $xp1 $ytb1
    tie n $xp0 $ytt0 $xp1 $ytt1
    p nwell [expr {$xp0 - 0.5}] $ywb [expr {$xp1 + 0.5}] $ywt

    # ---- Sinks: one diffusion, 20 fingers, a dummy at each end ----
    # Drains a b a b ... a on the even columns: a has both end columns (one finger each) and four
    # inner ones, b five inner ones, ten fingers each on one centroid.
    # 10 x 0.8u/4u a side: the bias master's finger width keeps the mirror ratio at every corner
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
            # Source to vss
            p m1 [expr {$c - 0.13}] [expr {$yr1 - 0.1}] [expr {$c + 0.13}] [expr {$ys + 0.4}]
        } else {
            # Drain up to its trunk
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

    # ---- Sink cascodes: units a b b a, a dummy at each end ----
    # 4 x 6u/2u a side (L = 2u: gds at the fold node)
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
        # Sources down to ka or kb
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
    # Gate line vbn_sc
    pin vbn_sc m1 $cg0 [expr {$yc + $wc + 0.14}] $cg1 [expr {$yc + $wc + 0.30}]
    # ---- Pair cascodes: four wells of five fingers, west a b, east b a ----
    # Mirrored about the axis, so a and b share the centroid. Each well (x): 0.5, dummy, gap,
    # unit, gap, dummy, 0.5; its N+ tie on its own source (da or db, the bulk). Inner wells 1.0 um
    # from the sink cascodes' Activ (NW.d 0.31), 1.8 um between wells (NW.b1, different nets).
    # 10 x 10u/1u a side
    set lq 1.0; set wq 10.0
    set wqu [expr {0.3 + 5 * ($lq + 0.38)}]
    set wqd [expr {0.3 + ($lq + 0.38)}]
    set wqw [expr {1.0 + 2 * $wqd + 2 * $gap + $wqu}]
    set xwi [expr {$xc - $xcc0 + 1.0}]            ;# inner wells' inner edges, off the axis
    set xwo [expr {$xwi + $wqw + 1.8}]            ;# outer wells' inner edges
    set qgy0 [expr {$yc + $wq + 0.14}]; set qgy1 [expr {$yc + $wq + 0.30}]   ;# gate bars
    set qstrap {}
    # side -1 west, +1 east; a west half has its source at its west end, an east half mirrors it
    foreach side {-1 1} {
        foreach d {a b} {
            # a outer, b inner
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
                    # Source down to the well's tie (the bulk) and up to its trunk
                    p m1 [expr {$c - 0.13}] [expr {$ypt1 - 0.1}] [expr {$c + 0.13}] [expr {$yc + 0.4}]
                    vstack $c $yds 1 3
                    lappend scols $c
                } else {
                    vstack $c [dict get $ycf $d] 1 3
                    dict lappend fx $d $c
                }
                incr k
            }
            # Short source trunk (da or db), its Metal4 strap's foot mid-unit
            set xm [expr {([dict get $m x0] + [dict get $m x1]) / 2.0}]
            p m3 [expr {[lindex $scols 0] - 0.145}] [expr {$yds - 0.15}] [expr {[lindex $scols end] + 0.145}] [expr {$yds + 0.15}]
            lappend qstrap [list $d $xm]
            # Dummies on the tie row
            foreach q $qd {
                p m1 [expr {[dict get $q x0] + 0.02}] [expr {$ypt1 - 0.1}] [expr {[dict get $q x1] - 0.02}] [expr {$yc + 0.3}]
            }
            # Gate line's extent
            lappend qgx [lindex [dict get $m cx] 0] [lindex [dict get $m cx] end]
            tie n [expr {$xw0 + 0.5}] $ypt0 [expr {$xw1 - 0.5}] $ypt1
            p nwell $xw0 $ypw0 $xw1 $ypw1
        }
    }
    # Gate line vbp_pc over the whole band
    set qgx [lsort -real $qgx]
    p m1 [lindex $qgx 0] $qgy0 [lindex $qgx end] $qgy1
    pin vbp_pc m1 [lindex $qgx 0] $qgy0 [expr {[lindex $qgx 0] + 1.0}] $qgy1

    # fa and fb over the whole band, alike: each joins its pair cascodes' and sink cascodes'
    # drains, so the fold node is the band alone. Ports at the sink cascodes' east end.
    set fx0 [lindex [lsort -real [concat [dict get $fx a] [dict get $fx b]]] 0]
    set fx1 [lindex [lsort -real [concat [dict get $fx a] [dict get $fx b]]] end]
    foreach d {a b} net {fa fb} {
        set y [dict get $ycf $d]
        p m3 [expr {$fx0 - 0.145}] [expr {$y - 0.15}] [expr {$fx1 + 0.145}] [expr {$y + 0.15}]
        pin $net m3 [expr {[lindex $cmids end] - 0.355}] [expr {$y - 0.15}] [expr {[lindex $cmids end] + 0.145}] [expr {$y + 0.15}]
    }
    # ka and kb
    foreach d {a b} {
        set xs [lsort -real [dict get $kx $d]]
        set y [dict get $yk $d]
        p m3 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.15}]
    }
    # The sinks' and the cascodes' Metal2 stripes cross between ka and kb: keep them apart
    foreach s1 $stripes {
        foreach s2 $stripes {
            lassign $s1 x1 a1 b1
            lassign $s2 x2 a2 b2
            if {$x1 < $x2 && $x2 - $x1 < 0.41 && [expr {min($b1,$b2) > max($a1,$a2) - 0.5}]} {
                error "ota_in: Metal2 stripes at $x1 and $x2 too close"
            }
        }
    }

    # ---- Tail: self-cascode on the axis, own well ----
    # 4 x 9.4u, L = 2u over L = 0.5u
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

    # ---- Loads: one diffusion, 8 fingers, drains a b b a, a dummy at each end, own well ----
    # 4 x 8u/3u a side (L = 3u: gds at the load node)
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
    # One vdd rail over both wells
    p m1 $xt0 $yv0 $xl1 $yv1
    pin vdd m1 $xt0 $yv0 [expr {$xt0 + 0.5}] $yv1

    # ---- Metal4 ----
    # Tail strap on the axis: the tail's drain, the pair's ties and both rows' tail trunks
    p m4 [expr {$xc - 0.2}] [expr {$ytb0}] [expr {$xc + 0.2}] [expr {$ytl + 0.3}]
    v3 $xc $ytl
    vstack $xc [expr {($ytt0 + $ytt1) / 2.0}] 1 4
    v3 $xc [expr {$ya2 + $dyt}]
    v3 $xc [expr {$ya1 + $dyt}]
    vstack $xc [expr {($ytb0 + $ytb1) / 2.0}] 1 4
    # da and db straps: one over each pair cascode half up to both rows' own trunk, all four
    # alike in length and mirrored about the axis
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

set blocks {chop_tg drv_ch ota_in}
# ---- QUAD_N, QUAD_P (cells/quad_n.sp, cells/quad_p.sp) -----------------------------------

# [mos] with l as an argument
proc mosg {kind w nf l x y args} {
    mos $kind $w $nf $x $y l $l {*}$args
    set pitch [expr {$l + 0.38}]
    set cx {}; set gx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cx [g5 [expr {$x + 0.15 + $pitch * $k}]] }
    for {set k 0} {$k < $nf} {incr k} { lappend gx [g5 [expr {$x + 0.15 + $pitch * ($k + 0.5)}]] }
    return [dict create x0 $x y0 $y x1 [g5 [expr {$x + 0.3 + $pitch * $nf}]] \
        y1 [g5 [expr {$y + $w}]] cx $cx gx $gx]
}

# One quad as one row of fingers on one Activ, separate gates, so that neighbouring fingers
# share their diffusion column. cols: the nf + 1 columns' nets, west to east; gates: each
# finger's; tracks: the Metal3 trunks, south to north; body: vss (P+) or vdd (N+ in the well).
# South to north: tie row, g2 trunk (Metal2), the row, g1 trunk (Metal2), tie row.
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
    # Dummies on the body: poly and diffusion beside the end fingers
    foreach d $dummies {
        set a [expr {[dict get $d x0] + 0.02}]; set b [expr {[dict get $d x1] - 0.02}]
        p m1 $a $yts0 $b [expr {$y0 + 0.3}]
        p m1 $a [expr {$y1 - 0.3}] $b $ytn1
    }
    # Gates: g1 north, g2 south. Both lines are mirror images across the row, alike in length,
    # stubs, vias and the other line's bare bars beside them.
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
    # Source and drain trunks over the row, evenly spaced, the pins west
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
    # Tie rows across the block
    set tk [expr {$body eq "vss" ? "p" : "n"}]
    tie $tk $xs $yts0 $xe $yts1
    tie $tk $xs $ytn0 $xe $ytn1
    if {$kind eq "p"} {
        p nwell [expr {$xs - 0.31}] [expr {$yts0 - 0.31}] [expr {$xe + 0.31}] [expr {$ytn1 + 0.31}]
    }
    pin $body m1 $xs $yts0 [expr {$xs + 0.5}] $yts1
}

# quad_n: 2 x 8u/2u a device, A = ap (fa->o1p, g1), B = an (fa->o1n, g2), C = bn (fb->o1n, g1),
# D = bp (fb->o1p, g2), in the order A B C D D C B A: one centroid for all four, and one finger
# of each orientation a device. fa and fb two inner columns each (the same diffusion), o1p the
# row ends and the centre.
proc draw_quad_n {} {
    draw_quad quad_n n 8.0 8 2.0 \
        {o1p fa o1n fb o1p fb o1n fa o1p} \
        {g1 g2 g1 g2 g2 g1 g2 g1} \
        {o1p fa fb o1n} vss
}

# quad_p: 4 x 8u/2u a device, in the order B A D C C D A B B A D C C D A B (A = ap: la->o1p g1,
# B = an: la->o1n g2, C = bn: lb->o1n g1, D = bp: lb->o1p g2): one centroid for all four, two
# fingers of each orientation a device. The ends and the odd column are o1n here, o1p in quad_n,
# so o1p and o1n carry about the same diffusion in the core.
proc draw_quad_p {} {
    set half {o1n la o1p lb o1n lb o1p la}
    draw_quad quad_p p 8.0 16 2.0 \
        [concat $half $half o1n] \
        {g2 g1 g2 g1 g1 g2 g1 g2 g2 g1 g2 g1 g1 g2 g1 g2} \
        {o1p la lb o1n} vdd
}

# ---- DRV_QN, DRV_QP (cells/drv_qn.sp, cells/drv_qp.sp) ----------------------------------
# One row as drv_ch. The lane that makes x1 and g2 is drawn west of the centre, the lane of x2
# and g1 is its mirror image east of it: both feedback delays, and with them the overlap at
# both transitions, see the same wiring. Only d1 and d2 (each lane's delayed output to the other
# lane's NOR) cross the centre: they run on two neighbouring tracks of equal length.
# A column: name, gate net, via offset from the gate (where no drain stripe runs), then NMOS and
# PMOS {w nf l nets}; nets one a diffusion column, west to east: vss or vdd (Metal1 to the rail),
# - (none, or a jumper), or a channel net (a Metal2 stripe onto its Metal3 track).

# Lane 2's names for lane 1's nets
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
    # Channel tracks from south
    set ty [dict create]
    set k 0
    foreach t $tracks { dict set ty $t [g5 [expr {$ynt + 0.75 + 0.6 * $k}]]; incr k }
    set ypb [expr {$ynt + 0.75 + 0.6 * ($k - 1) + 0.65}]   ;# PMOS Activ bottoms
    set yv0 [expr {$ypb + $wpmax + 0.5}]; set yv1 [expr {$yv0 + 0.5}]   ;# vdd rail and tie
    # Lane 1's column positions (west edges), and the centre line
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
                # The generator's Via1 and Metal2 on the columns that carry a stripe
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
                        # Metal1 pad: the generator's on a narrow column is under M1.d (0.09 um2)
                        p m1 [expr {$cx - 0.15}] [expr {$ynt - $w - 0.1}] [expr {$cx + 0.15}] [expr {$ynt - 0.05}]
                    }
                }
            }
            set n [dict get $dev $cname,n]
            set pm [dict get $dev $cname,p]
            # Diffusion columns: rails, stripes (one across the channel where NMOS and PMOS share
            # the net)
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
            # Gate: NMOS to PMOS contact, its via stack gv beside it on a Metal1 landing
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
        # Jumpers: Metal1 between two columns of one row, halfway up the Activ
        foreach j $jumpers {
            lassign $j r ca ka cb kb
            set da [dict get $dev $ca,$r]; set db [dict get $dev $cb,$r]
            if {$lane == 2} {
                # Mirrored: column k of lane 1 is column nf - k here
                set ka [expr {[llength [dict get $da cx]] - 1 - $ka}]
                set kb [expr {[llength [dict get $db cx]] - 1 - $kb}]
            }
            set xa [lindex [dict get $da cx] $ka]; set xb [lindex [dict get $db cx] $kb]
            set ym [expr {([dict get $da y0] + [dict get $da y1]) / 2.0}]
            p m1 [expr {min($xa, $xb) - 0.13}] [expr {$ym - 0.15}] [expr {max($xa, $xb) + 0.13}] [expr {$ym + 0.15}]
        }
    }
    # Channel tracks: each net from its first to its last stripe or via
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

# drv_qn, lane 1, west to east: output stage o2 (g2 = NOT x1, PMOS 2 x 3u from vcasn, NMOS 3u),
# the NOR (n1a: q2, n1b: d2; drains and the PMOS series node p1 joined by jumpers), the two
# starved inverters x1 -> e1 -> d1 (L = 1.4u sets the overlap).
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

# drv_qp, lane 1, west to east: output stage o2 (g2 = NOT x1b, PMOS 2 x 3u from vdd, NMOS
# 2 x 7.5u onto vcasp; its via stack on the middle column, which carries no stripe across the
# channel), the complement i1 (x1 -> x1b), the NOR as in drv_qn, the two starved inverters
# (L = 1.8u sets the overlap). Tracks from south: vcasp (beside the NMOS that it feeds), pins
# (o), x, x1b and e1 on one track (their spans do not meet), d1, d2.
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

# ---- MAIN --------------------------------------------------------------------------------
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
