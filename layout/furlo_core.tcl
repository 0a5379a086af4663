# furlo_core layout
set kit $env(PDK_ROOT)/ihp-sg13g2
set top furlo_core
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create scratch
cellname create $top
load $top

# Paint a box, a via with its enclosures, a port label
proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
array set lower {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5}
array set upper {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}
proc v {type x1 y1 x2 y2} {
    global lower upper
    set e [expr {$type eq "via5" ? 0.45 : 0.06}]
    r $lower($type) [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
    r $upper($type) [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    r $type $x1 $y1 $x2 $y2
}
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Make device cells with the kit's generators, measure and place them by origin
proc mk {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args]
}
proc extent {cell} {
    global top
    load scratch
    box 0 0 0 0
    getcell $cell child 0 0
    identify probe
    select cell probe
    set b [select bbox]
    delete
    load $top
    return $b
}
proc place {inst cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $inst
    select clear
}

# Stack 0.2 um vias, with pads grown along the stub
proc stack {x y from to dir} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    if {$dir eq "up"} {set y1 [expr {$y-0.145}]; set y2 [expr {$y+0.6}]} else {set y1 [expr {$y-0.6}]; set y2 [expr {$y+0.15}]}
    for {set m $from} {$m <= $to} {incr m} {
        r [lindex $metals [expr {$m-1}]] [expr {$x-0.11}] $y1 [expr {$x+0.11}] $y2
    }
    for {set m $from} {$m < $to} {incr m} {
        r [lindex $vias [expr {$m-1}]] [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}

# List the pins of a device relative to its origin ({net up|down x y layer}) and its extra paint
proc pins_of {kind spec} {
    set pins {}
    set paint {}
    switch $kind {
        mos {
            lassign $spec wf l nf d g s
            set p [expr {$l + 0.38}]
            set gy [expr {$wf/2.0 + 0.125}]
            lappend pins [list $g up 0 [expr {$gy+0.3}] m1]
            lappend paint [list metal1 -0.11 [expr {$gy-0.08}] 0.11 [expr {$gy+0.6}]]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend pins [list [expr {$k % 2 ? $s : $d}] down [expr {($k - $nf/2.0)*$p}] -0.095 m1]
            }
        }
        npn {
            lassign $spec c b e
            lappend paint {metal1 -0.925 1.01 -0.325 4.2} {metal2 0.3 0.5 0.7 4.2} {metal1 -0.3 -3.8 0.3 -1.02}
            lappend pins [list $c up -0.625 4.0 m1] [list $e up 0.5 4.0 m2] [list $b down 0 -3.6 m1]
        }
        res {
            lassign $spec l a b
            set hy [expr {$l/2.0}]
            lappend paint [list metal2 -0.18 [expr {$hy+0.055}] 0.18 [expr {$hy+0.7}]]
            lappend paint [list metal2 -0.18 [expr {-$hy-0.7}] 0.18 [expr {-$hy-0.055}]]
            lappend pins [list $a up 0 [expr {$hy+0.24}] m2] [list $b down 0 [expr {-$hy-0.24}] m2]
        }
        cap {
            lassign $spec w a b
            set h [expr {$w/2.0 + 0.6}]
            lappend paint [list metal6 -1 0 1 [expr {$h+2.7}]] [list metal5 -0.95 [expr {$h+0.75}] 0.95 [expr {$h+2.65}]]
            lappend paint [list via5 -0.5 [expr {$h+1.2}] 0.5 [expr {$h+2.2}]]
            lappend paint [list via4 -0.1 [expr {$h+1.6}] 0.1 [expr {$h+1.8}]] [list metal4 -0.25 [expr {$h+1.45}] 0.25 [expr {$h+2.0}]]
            lappend paint [list metal5 -0.6 [expr {-$h-1.6}] 0.6 [expr {-$h+0.1}]]
            foreach via {via4 via3 via2} metal {metal4 metal3 metal2} {
                lappend paint [list $metal -0.25 [expr {-$h-1.45}] 0.25 [expr {-$h-0.9}]] [list $via -0.1 [expr {-$h-1.3}] 0.1 [expr {-$h-1.1}]]
            }
            lappend pins [list $a up 0 [expr {$h+1.7}] m4] [list $b down 0 [expr {-$h-1.2}] m2]
        }
    }
    return [list $pins $paint]
}

# Define the rows of small devices, top row first
# mos: name type w/finger l nf drain gate source; at: start the next device at x
# The latch comparator and the set-reset inputs it drives share one row at the
# bottom, its NMOS at the ends and its PMOS in a well in the middle, mirrored
# about the risers of its outputs at x = 24.4 to 29.2 um.
set rows {
    q {
        {npn q10 vcore tp rect}
        {npn q11 vcore tn rect}
        {npn q12 vcore vcore ref}
        {npn q13 vcore vcore ref}
        {res r30 rppd 0.5 2.4 rect rect_lo}
        {res r1 rppd 2 1.4 p_net1 vbase}
        {cap c50 15 rect vss}
        {cap c51 10 rect_lo vss}
        {cap c52 20 ref vss}
    }
    r {
        {res r10 rhigh 0.5 37 b_net1 vss}
        {res r12 rhigh 0.5 37 b_net3 vss}
        {res r14 rhigh 0.5 37 b_net5 vss}
        {res r20 rppd 0.5 9.5 var_bias var_p}
        {res r2 rppd 0.5 38 vbase vss}
        {cap c5a 30 vbase vss}
        {cap c5b 30 vbase vss}
        {res r21 rppd 0.5 9.5 var_bias var_n}
        {res r15 rhigh 0.5 37 b_net6 vss}
        {res r13 rhigh 0.5 37 b_net4 vss}
        {res r11 rhigh 0.5 37 b_net2 vss}
    }
    p2 {
        {mos m70 sg13_hv_pmos 10 0.4 20 p_net1 p_net2 vddl}
        {mos m71 sg13_lv_pmos 1 0.13 1 p_net2 vcore vddl}
        {mos m14 sg13_lv_pmos 4 0.13 1 var_bias bias_en vddl}
    }
    p {
        {mos m20 sg13_lv_pmos 4 1 4 ibias_det ibias_det vcore}
        {mos m21 sg13_lv_pmos 2 1 2 d_net1 ibias_det vcore}
        {mos m50 sg13_lv_pmos 1 0.13 1 en_b bias_en vcore}
        {mos m53 sg13_lv_pmos 2 0.13 1 d_net6 en_b d_net5}
        {mos m54 sg13_lv_pmos 2 0.13 1 sr_q sr_qb d_net6}
        {mos m59 sg13_lv_pmos 2 0.13 1 sr_qb sr_q d_net7}
        {mos m62 sg13_lv_pmos 1 0.13 1 d_net8 sr_q vcore}
        {mos m64 sg13_lv_pmos 1 0.13 1 det d_net8 vcore}
    }
    n {
        {mos m22 sg13_lv_nmos 4 1 1 d_net1 d_net1 vss}
        {mos m23 sg13_lv_nmos 4 1 1 rect_lo d_net1 vss}
        {mos m24 sg13_lv_nmos 4 1 1 ref d_net1 vss}
        {mos m51 sg13_lv_nmos 0.5 0.13 1 en_b bias_en vss}
        {mos m56 sg13_lv_nmos 0.5 0.13 1 sr_q en_b vss}
        {mos m57 sg13_lv_nmos 0.5 0.13 1 sr_q sr_qb vss}
        {mos m61 sg13_lv_nmos 0.5 0.13 1 sr_qb sr_q vss}
        {mos m63 sg13_lv_nmos 0.5 0.13 1 d_net8 sr_q vss}
        {mos m65 sg13_lv_nmos 0.5 0.13 1 det d_net8 vss}
        {mos m72 sg13_hv_nmos 0.5 0.45 1 p_net2 vcore vss}
    }
    l {
        {mos m55 sg13_lv_nmos 0.5 0.13 1 sr_q sa_o2 vss}
        {mos m39 sg13_lv_nmos 0.5 0.13 1 d_net3 det_clk vss}
        {mos m37 sg13_lv_nmos 0.5 0.13 1 sa_o1 det_clk vss}
        {mos m35 sg13_lv_nmos 1 0.13 1 sa_o1 sa_o2 vss}
        {at 9.5}
        {mos m30 sg13_lv_pmos 2 0.13 2 d_net2 det_clk vcore}
        {mos m52 sg13_lv_pmos 2 0.13 1 d_net5 sa_o2 vcore}
        {mos m31 sg13_lv_pmos 2 0.5 2 d_net3 ref d_net2}
        {mos m33 sg13_lv_pmos 2 0.13 1 sa_o1 sa_o2 d_net3}
        {at 33.03}
        {mos m34 sg13_lv_pmos 2 0.13 1 sa_o2 sa_o1 d_net4}
        {mos m32 sg13_lv_pmos 2 0.5 2 d_net4 rect_lo d_net2}
        {mos m58 sg13_lv_pmos 2 0.13 1 d_net7 sa_o1 vcore}
        {at 46.75}
        {mos m36 sg13_lv_nmos 1 0.13 1 sa_o2 sa_o1 vss}
        {mos m38 sg13_lv_nmos 0.5 0.13 1 sa_o2 det_clk vss}
        {mos m40 sg13_lv_nmos 0.5 0.13 1 d_net4 det_clk vss}
        {mos m60 sg13_lv_nmos 0.5 0.13 1 sr_qb sa_o1 vss}
    }
}

# Measure every device and lay each row out from the left
set gap 1.2
set rowinfo {}
foreach {row devices} $rows {
    set cursor 0.0
    set low 0.0
    set high 0.0
    set placed {}
    foreach entry $devices {
        set kind [lindex $entry 0]
        set name [lindex $entry 1]
        if {$kind eq "at"} {
            if {$cursor > $name} {error "row $row runs past x = $name"}
            set cursor $name
            continue
        }
        switch $kind {
            mos {
                lassign $entry kind name type wf l nf d g s
                set cell [mk $type w $wf l $l nf $nf topc 1 botc 0 conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0]
                set spec [list $wf $l $nf $d $g $s]
            }
            npn {
                set cell npn13G2
                set spec [lrange $entry 2 end]
            }
            res {
                lassign $entry kind name type w l a b
                set cell [mk $type w $w l $l guard 0 bar 0]
                set spec [list $l $a $b]
            }
            cap {
                lassign $entry kind name w a b
                set cell [mk cap_cmim w $w l $w]
                set spec [list $w $a $b]
            }
        }
        lassign [extent $cell] x1 y1 x2 y2
        set ox [expr {$cursor - $x1}]
        lappend placed [list $name $cell $ox $kind $spec]
        set cursor [expr {$cursor + $x2 - $x1 + $gap}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    lappend rowinfo [list $row $placed $low $high $cursor]
}

# Stack the rows upwards from the lowest channel, one track per net and channel
set external {tp tn vcore vss ibias_det bias_en det_clk det vddl var_bias vbase var_p var_n b_net1 b_net2 b_net3 b_net4 b_net5 b_net6}
# Tap each row along its top: contact, diffusion, net, and where the latch row splits, x1 x2 and the stack's x
set taps {p2 {nsc nsd vddl} p {nsc nsd vcore} n {psc psd vss} l {{psc psd vss -0.6 7.4 -0.3} {nsc nsd vcore 8.9 41.6 9.5} {psc psd vss 46.1 end 46.4}}}
proc segments {row width} {
    global taps gap
    set segs [dict get $taps $row]
    if {[llength [lindex $segs 0]] == 1} {set segs [list [concat $segs -0.6 end 0]]}
    return [lmap seg $segs {lreplace $seg 4 4 [expr {[lindex $seg 4] eq "end" ? $width-$gap+0.6 : [lindex $seg 4]}]}]
}
set nrows [llength $rowinfo]
for {set c 0} {$c <= $nrows} {incr c} {set chnets($c) {}}
set i 0
foreach info $rowinfo {
    foreach item [lindex $info 1] {
        lassign [pins_of [lindex $item 3] [lindex $item 4]] pins paint
        foreach pin $pins {
            set c [expr {[lindex $pin 1] eq "up" ? $i : $i + 1}]
            if {[lsearch $chnets($c) [lindex $pin 0]] < 0} {lappend chnets($c) [lindex $pin 0]}
        }
    }
    set row [lindex $info 0]
    if {[dict exists $taps $row]} {
        foreach seg [segments $row 0] {
            set net [lindex $seg 2]
            if {[lsearch $chnets($i) $net] < 0} {lappend chnets($i) $net}
        }
    }
    incr i
}
# Order the tracks of the detector's channels by hand, with a vss shield at each - and an empty track at each .
# Neighbouring tracks of the latch outputs and the comparator inputs coupled
# by tens of fF and moved the trip out of its window at the slow corner. Each
# of them runs between shields, so both halves of a pair see the same
# neighbours, and the empty tracks keep the load on the latch outputs small.
set tracks(5) {- . sa_o2 . - . sa_o1 . - ref - rect_lo - det_clk vcore vss d_net1 en_b sr_q sr_qb d_net8 det p_net2}
set tracks(6) {sr_q sr_qb d_net5 d_net7 vss vcore d_net2 d_net3 d_net4 - . sa_o2 . - . sa_o1 . -}
foreach c [array names tracks] {
    set nets [lsearch -all -inline -not -regexp $tracks($c) {^[-.]$}]
    if {[lsort $nets] ne [lsort $chnets($c)]} {
        error "channel $c holds {$chnets($c)}, not the hand order {$nets}"
    }
    set chnets($c) $tracks($c)
}

# Pair the comparator inputs, whose tracks run to the riser bank, and run both to the same length
array set partner {ref rect_lo rect_lo ref}
proc span {c net} {
    global reach partner
    set xs $reach($c,$net)
    if {[info exists partner($net)] && [info exists reach($c,$partner($net))]} {
        lappend xs {*}$reach($c,$partner($net))
    }
    return [lsort -real $xs]
}

set pitch 0.6
set y 0.0
for {set i $nrows} {$i >= 0} {incr i -1} {
    set chbase($i) $y
    set y [expr {$y + 1.0 + [llength $chnets($i)] * $pitch + 0.6}]
    if {$i == 0} {break}
    lassign [lindex $rowinfo [expr {$i-1}]] row placed low high
    set rowy([expr {$i-1}]) [expr {$y - $low + 4.5}]
    set y [expr {$rowy([expr {$i-1}]) + $high + 4.5 + ([dict exists $taps $row] ? 2.5 : 0)}]
}
set blocktop $y
proc track {c net} {
    global chbase chnets pitch
    return [expr {$chbase($c) + 1.0 + [lsearch $chnets($c) $net] * $pitch}]
}

# Place devices, pin stacks and stubs
set right 0.0
set i 0
foreach info $rowinfo {
    lassign $info row placed low high width
    set y0 $rowy($i)
    set right [expr {max($right, $width)}]
    foreach item $placed {
        lassign $item name cell ox kind spec
        place $name $cell $ox $y0
        lassign [pins_of $kind $spec] pins paint
        foreach shape $paint {
            lassign $shape layer x1 y1 x2 y2
            r $layer [expr {$ox+$x1}] [expr {$y0+$y1}] [expr {$ox+$x2}] [expr {$y0+$y2}]
        }
        foreach pin $pins {
            lassign $pin net dir px py layer
            set x [expr {$ox + $px}]
            set yp [expr {$y0 + $py}]
            if {$dir eq "up"} {
                set t [track $i $net]
                if {$layer eq "m1"} {stack $x $yp 1 4 up} elseif {$layer eq "m2"} {stack $x $yp 2 4 up}
                r metal4 [expr {$x-0.1}] [expr {$yp-0.15}] [expr {$x+0.1}] [expr {$t+0.15}]
                r via3 [expr {$x-0.1}] [expr {$t-0.1}] [expr {$x+0.1}] [expr {$t+0.1}]
                lappend reach($i,$net) $x
            } else {
                set t [track [expr {$i+1}] $net]
                if {$layer eq "m1"} {stack $x $yp 1 2 down}
                r metal2 [expr {$x-0.1}] [expr {$t-0.15}] [expr {$x+0.1}] $yp
                r via2 [expr {$x-0.1}] [expr {$t-0.1}] [expr {$x+0.1}] [expr {$t+0.1}]
                lappend reach([expr {$i+1}],$net) $x
            }
        }
    }
    # Tap the well along the top of the row
    if {[dict exists $taps $row]} {
        set ty [expr {$y0 + $high + 1.0}]
        foreach seg [segments $row $width] {
            lassign $seg cont diff net x1 x2 xs
            r $diff $x1 [expr {$ty-0.1}] $x2 [expr {$ty+1.1}]
            r $cont [expr {$x1+0.1}] $ty [expr {$x2-0.1}] [expr {$ty+1.0}]
            r metal1 [expr {$x1+0.04}] [expr {$ty-0.06}] [expr {$x2-0.04}] [expr {$ty+1.06}]
            if {$cont eq "nsc"} {r nwell [expr {$x1-0.4}] [expr {$y0+$low-0.5}] [expr {$x2+0.4}] [expr {$ty+1.6}]}
            set t [track $i $net]
            stack $xs [expr {$ty+0.5}] 1 4 up
            r metal4 [expr {$xs-0.1}] [expr {$ty+0.35}] [expr {$xs+0.1}] [expr {$t+0.15}]
            r via3 [expr {$xs-0.1}] [expr {$t-0.1}] [expr {$xs+0.1}] [expr {$t+0.1}]
            lappend reach($i,$net) $xs
        }
    }
    incr i
}

# List the channels that hold a net
proc channels {net} {
    global chnets nrows
    set cs {}
    for {set c 0} {$c <= $nrows} {incr c} {
        if {[lsearch $chnets($c) $net] >= 0} {lappend cs $c}
    }
    return $cs
}
# Run a net's tracks to a riser at x, draw the riser up to at least top and return its extent
proc rise {net x top} {
    set ylo 1e9
    set yhi $top
    foreach c [channels $net] {
        set xs [span $c $net]
        set t [track $c $net]
        r metal3 [expr {min([lindex $xs 0], $x)-0.25}] [expr {$t-0.15}] [expr {max([lindex $xs end], $x)+0.25}] [expr {$t+0.15}]
        r via3 [expr {$x-0.1}] [expr {$t-0.1}] [expr {$x+0.1}] [expr {$t+0.1}]
        set ylo [expr {min($ylo, $t-0.25)}]
        set yhi [expr {max($yhi, $t+0.25)}]
    }
    r metal4 [expr {$x-0.15}] $ylo [expr {$x+0.15}] $yhi
    return [list $ylo $yhi]
}

# Join the latch outputs on risers of their own between its halves
# Their tracks then stay within the two channels beside the latch row, since a
# route to the riser bank loads the latch so that it does not decide within
# the clock's low phase. The risers are mirrored about a shield, with shields
# either side.
set local {- sa_o2 - sa_o1 -}
set riser {}
set shieldx {}
set lo 1e9
set hi -1e9
set k 0
foreach net $local {
    set x [expr {24.4 + $k * 1.2}]
    if {$net eq "-"} {
        lappend shieldx $x
    } else {
        lassign [rise $net $x -1e9] ylo yhi
        set lo [expr {min($lo, $ylo)}]
        set hi [expr {max($hi, $yhi)}]
        dict set riser $net $x
    }
    incr k
}
set shieldrisers [lmap x $shieldx {list $x $lo $hi}]

# Join the tracks of each other net on a riser at the right and carry external nets to the block top
# A vss shield riser stands on each side of the comparator inputs' risers. The
# five of them fill the width of four risers, so that the risers that run on
# into the tank keep the places their extracted capacitance was taken at.
set guarded {rect_lo ref}
set rx [expr {$right + 1.0}]
set shields {}
set lo 1e9
set hi -1e9
set last {}
foreach net [lsort -unique [lsearch -all -inline -not -regexp [concat {*}[lmap c [lsort -integer [array names chnets]] {set chnets($c)}]] {^[-.]$}]] {
    if {[lsearch $local $net] >= 0} continue
    set cs [channels $net]
    set ext [expr {[lsearch $external $net] >= 0}]
    if {[llength $cs] < 2 && !$ext} {
        set c [lindex $cs 0]
        set xs [span $c $net]
        set t [track $c $net]
        r metal3 [expr {[lindex $xs 0]-0.25}] [expr {$t-0.15}] [expr {[lindex $xs end]+0.25}] [expr {$t+0.15}]
        continue
    }
    set guard [expr {[lsearch $guarded $net] >= 0}]
    if {$guard && $last ne "shield"} {
        lappend shields $rx
        set rx [expr {$rx + 1.28}]
    }
    lassign [rise $net $rx [expr {$ext ? $blocktop : -1e9}]] ylo yhi
    if {$guard} {
        set lo [expr {min($lo, $ylo)}]
        set hi [expr {max($hi, $yhi)}]
    }
    dict set riser $net $rx
    set rx [expr {$rx + ($guard ? 1.28 : 1.6)}]
    set last net
    if {$guard} {
        lappend shields $rx
        set rx [expr {$rx + 1.28}]
        set last shield
    }
}
# Break the shield risers where the tank's tracks in channels 1 and 2 pass, tying each piece to the vss track there
set below [track 2 vss]
set above [track 1 vss]
foreach x $shields {
    lappend shieldrisers [list $x $lo [expr {$below+0.25}]] [list $x [expr {$above-0.25}] $hi]
    foreach t [list $below $above] {r via3 [expr {$x-0.1}] [expr {$t-0.1}] [expr {$x+0.1}] [expr {$t+0.1}]}
}

# Draw the shield tracks to the vss riser and the shield risers across them
set xvss [dict get $riser vss]
for {set c 0} {$c <= $nrows} {incr c} {
    set k 0
    foreach net $chnets($c) {
        if {$net eq "-"} {
            set xs {}
            foreach j [list [expr {$k-2}] [expr {$k-1}] [expr {$k+1}] [expr {$k+2}]] {
                set side [lindex $chnets($c) $j]
                if {$j >= 0 && [lsearch {"" - .} $side] < 0} {lappend xs {*}[span $c $side]}
            }
            set t [expr {$chbase($c) + 1.0 + $k * $pitch}]
            r metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {$t-0.15}] [expr {$xvss+0.25}] [expr {$t+0.15}]
            r via3 [expr {$xvss-0.1}] [expr {$t-0.1}] [expr {$xvss+0.1}] [expr {$t+0.1}]
            foreach shield $shieldrisers {
                lassign $shield x ylo yhi
                if {$t-0.15 >= $ylo && $t+0.15 <= $yhi} {
                    r via3 [expr {$x-0.1}] [expr {$t-0.1}] [expr {$x+0.1}] [expr {$t+0.1}]
                }
            }
        }
        incr k
    }
}
foreach shield $shieldrisers {
    lassign $shield x ylo yhi
    r metal4 [expr {$x-0.15}] $ylo [expr {$x+0.15}] $yhi
}

# Place tank devices and strap their stripes and gates
proc cap {name w x y} {
    place $name [mk cap_cmim w $w l $w] $x $y
}
proc mos {name type wf l nf x y} {
    place $name [mk $type w $wf l $l nf $nf topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0] $x $y
}
# Strap every other stripe of a device to an M2 bar: first = 0 drains, 1 sources, {} all
proc bar {x y wf l nf first ybar half} {
    set p [expr {$l + 0.38}]
    set x0 [expr {$x - $nf*$p/2.0}]
    r metal2 [expr {$x0-0.3}] [expr {$ybar-$half}] [expr {$x0+$nf*$p+0.3}] [expr {$ybar+$half}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$first ne "" && $k % 2 != $first} continue
        set xs [expr {$x0 + $k*$p}]
        r via1 [expr {$xs-0.1}] [expr {$ybar-$half+0.1}] [expr {$xs+0.1}] [expr {$ybar+$half-0.1}]
    }
}
# Lift the gate bar of a multi-finger device onto an M2 strip
proc gatestrip {x y wf l nf} {
    set p [expr {$l + 0.38}]
    set gy [expr {$y + $wf/2.0 + 0.125}]
    set half [expr {$nf*$p/2.0}]
    r metal1 [expr {$x-$half+0.04}] [expr {$gy-0.11}] [expr {$x+$half-0.04}] [expr {$gy+0.11}]
    r via1 [expr {$x-$half+0.1}] [expr {$gy-0.1}] [expr {$x+$half-0.1}] [expr {$gy+0.1}]
    r metal2 [expr {$x-$half+0.04}] [expr {$gy-0.16}] [expr {$x+$half-0.04}] [expr {$gy+0.16}]
    return $gy
}
proc ptap {x1 y1 x2 y2} {
    r psd [expr {$x1-0.12}] [expr {$y1-0.12}] [expr {$x2+0.12}] [expr {$y2+0.12}]
    r psc $x1 $y1 $x2 $y2
    r metal1 [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
}
proc vstack {x1 y1 x2 y2 from to} {
    set vias {via1 via2 via3 via4 via5}
    for {set m $from} {$m < $to} {incr m} {v [lindex $vias [expr {$m-1}]] $x1 $y1 $x2 $y2}
}
# Extend a block riser to height y and run a line from it to x on metal3 or metal5
proc tap_riser {net y x {layer 3}} {
    global riser blocktop
    set xr [dict get $riser $net]
    r metal4 [expr {$xr-0.15}] [expr {min($y,$blocktop)-0.5}] [expr {$xr+0.15}] [expr {max($y,$blocktop)+0.5}]
    r metal$layer [expr {min($x,$xr)-0.3}] [expr {$y-0.3}] [expr {max($x,$xr)+0.3}] [expr {$y+0.3}]
    if {$layer == 3} {set via via3} else {set via via4}
    r $via [expr {$xr-0.1}] [expr {$y-0.2}] [expr {$xr+0.1}] [expr {$y+0.2}]
}

# Centre the tank at x = 70 um, where the right bank's switch stacks clear the first risers
set ax 70
set spine 60.0
set yb [expr {$blocktop + 12.0}]
set yv [expr {$yb + 100.0}]
set yt [expr {$yv + 52.0}]

# Place the HBT pair in a common-centroid row with a dummy at each end
set order {D A B B A A B B A D}
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$ax + ($i - 4.5) * 7.4}]
    place q$i npn13G2 $x $yt
    switch [lindex $order $i] {
        D {
            r metal1 [expr {$x-0.1}] [expr {$yt-1.26}] [expr {$x+0.1}] [expr {$yt+1.25}]
            r metal1 [expr {$x-0.5}] [expr {$yt-4.9}] [expr {$x+0.5}] [expr {$yt-1.02}]
            r psd [expr {$x-0.62}] [expr {$yt-5.42}] [expr {$x+0.62}] [expr {$yt-4.18}]
            r psc [expr {$x-0.5}] [expr {$yt-5.3}] [expr {$x+0.5}] [expr {$yt-4.3}]
            r metal1 [expr {$x-0.56}] [expr {$yt-5.36}] [expr {$x+0.56}] [expr {$yt-4.24}]
            continue
        }
        A {set band 9.0; set tail -6.75; set tailtop 4}
        B {set band 15.0; set tail -10.25; set tailtop 5}
    }
    # Lift the collector to its TopMetal1 band
    r metal1 [expr {$x-0.925}] [expr {$yt+1.01}] [expr {$x+0.925}] [expr {$yt+5.0}]
    vstack [expr {$x-0.6}] [expr {$yt+4.2}] [expr {$x+0.6}] [expr {$yt+4.8}] 1 5
    r metal5 [expr {$x-0.75}] [expr {$yt+4.1}] [expr {$x+0.75}] [expr {$yt+$band+2.0}]
    v via5 [expr {$x-0.5}] [expr {$yt+$band-0.5}] [expr {$x+0.5}] [expr {$yt+$band+0.5}]
    # Drop the base to the shared bus
    r metal1 [expr {$x-0.975}] [expr {$yt-4.1}] [expr {$x+0.975}] [expr {$yt-1.02}]
    # Drop the emitter to its tail band
    r metal2 [expr {$x-0.5}] [expr {$yt+$tail-0.5}] [expr {$x+0.5}] [expr {$yt-0.785}]
    vstack [expr {$x-0.4}] [expr {$yt+$tail-0.4}] [expr {$x+0.4}] [expr {$yt+$tail+0.4}] 2 $tailtop
}
set xa [expr {$ax - 3.5*7.4}]
set xb [expr {$ax + 3.5*7.4}]
r metal1 [expr {$xa-1.0}] [expr {$yt-4.9}] [expr {$xb+1.0}] [expr {$yt-4.1}]
r metal6 [expr {$ax-$spine}] [expr {$yt+7.0}] [expr {$xb+1.0}] [expr {$yt+11.0}]
r metal6 [expr {$ax-2.5*7.4-1.0}] [expr {$yt+13.0}] [expr {$ax+$spine}] [expr {$yt+17.0}]
r metal4 [expr {$ax-44.0}] [expr {$yt-8.0}] [expr {$xb+1.0}] [expr {$yt-5.5}]
r metal5 [expr {$xa-1.0}] [expr {$yt-11.5}] [expr {$ax+44.0}] [expr {$yt-9.0}]

# Place the feedback and tail capacitors above the pair
set yc [expr {$yt + 24.0}]
cap c1 36 [expr {$ax-30}] [expr {$yc+18.6}]
cap c2 36 [expr {$ax+30}] [expr {$yc+18.6}]
cap c3 19 $ax [expr {$yc+10.1}]
cap c4 12 $ax [expr {$yc+28.6}]
r metal6 [expr {$ax-$spine}] [expr {$yc+13.6}] [expr {$ax-47.0}] [expr {$yc+23.6}]
r metal6 [expr {$ax+47.0}] [expr {$yc+13.6}] [expr {$ax+$spine}] [expr {$yc+23.6}]
# Join the c1 and c2 bottoms to the tail bands
r metal5 [expr {$ax-44.0}] [expr {$yt-8.0}] [expr {$ax-40.0}] [expr {$yc+1.0}]
vstack [expr {$ax-43.5}] [expr {$yt-7.7}] [expr {$ax-40.5}] [expr {$yt-5.8}] 4 5
r metal5 [expr {$ax+40.0}] [expr {$yt-11.5}] [expr {$ax+44.0}] [expr {$yc+1.0}]
# Join the c3 bottom to tail_n and its top to tail_p
r metal5 [expr {$ax-2.0}] [expr {$yt-11.5}] [expr {$ax+2.0}] [expr {$yc+1.0}]
r metal6 [expr {$ax+5.0}] [expr {$yt+19.5}] [expr {$ax+8.0}] [expr {$yc+4.0}]
r metal5 [expr {$ax+5.0}] [expr {$yt+19.5}] [expr {$ax+8.0}] [expr {$yt+21.5}]
v via5 [expr {$ax+5.6}] [expr {$yt+20.0}] [expr {$ax+7.4}] [expr {$yt+21.0}]
vstack [expr {$ax+6.0}] [expr {$yt+20.0}] [expr {$ax+7.0}] [expr {$yt+21.0}] 4 5
r metal4 [expr {$ax+6.0}] [expr {$yt-8.0}] [expr {$ax+7.0}] [expr {$yt+21.0}]
# Join the c4 top to the c1 top and its bottom to the c2 top
r metal6 [expr {$ax-13.0}] [expr {$yc+26.6}] [expr {$ax-5.0}] [expr {$yc+30.6}]
r metal5 [expr {$ax+5.0}] [expr {$yc+26.6}] [expr {$ax+10.0}] [expr {$yc+30.6}]
v via5 [expr {$ax+8.0}] [expr {$yc+27.6}] [expr {$ax+9.4}] [expr {$yc+29.6}]
r metal6 [expr {$ax+7.55}] [expr {$yc+26.6}] [expr {$ax+13.0}] [expr {$yc+30.6}]

# Run the base bus to the divider and the detector inputs to the spines
set xr [dict get $riser vbase]
vstack [expr {$xb+0.9}] [expr {$yt-4.8}] [expr {$xb+1.5}] [expr {$yt-4.2}] 1 2
r metal2 [expr {$xb+0.8}] [expr {$yt-4.8}] [expr {$xr+0.3}] [expr {$yt-4.2}]
r metal4 [expr {$xr-0.15}] [expr {$blocktop-0.5}] [expr {$xr+0.15}] [expr {$yt-4.2}]
r via2 [expr {$xr-0.1}] [expr {$yt-4.6}] [expr {$xr+0.1}] [expr {$yt-4.4}]
r metal3 [expr {$xr-0.15}] [expr {$yt-4.8}] [expr {$xr+0.15}] [expr {$yt-4.2}]
r via3 [expr {$xr-0.1}] [expr {$yt-4.6}] [expr {$xr+0.1}] [expr {$yt-4.4}]
tap_riser tp [expr {$blocktop+5.0}] [expr {$ax-$spine-3.0}] 5
tap_riser tn [expr {$blocktop+6.5}] [expr {$ax+$spine+3.0}] 5
v via5 [expr {$ax-$spine-4.0}] [expr {$blocktop+4.5}] [expr {$ax-$spine-2.0}] [expr {$blocktop+5.5}]
v via5 [expr {$ax+$spine+2.0}] [expr {$blocktop+6.0}] [expr {$ax+$spine+4.0}] [expr {$blocktop+7.0}]

# Place the varactors: c40 and c41 couple the tank onto the gates, vtune takes sources, drains and well
cap c40 31 [expr {$ax-32}] [expr {$yv+16.1}]
cap c41 31 [expr {$ax+32}] [expr {$yv+16.1}]
r metal6 [expr {$ax-$spine}] [expr {$yv+11.1}] [expr {$ax-47.0}] [expr {$yv+21.1}]
r metal6 [expr {$ax+47.0}] [expr {$yv+11.1}] [expr {$ax+$spine}] [expr {$yv+21.1}]
foreach side {-1 1} net {var_p var_n} yline {1.0 3.0} {
    set xd [expr {$ax + $side*7.5}]
    mos [expr {$side < 0 ? "m12" : "m13"}] sg13_lv_pmos 5 0.3 18 $xd [expr {$yv+8}]
    mos [expr {$side < 0 ? "m10" : "m11"}] sg13_lv_nmos 5 0.3 14 $xd [expr {$yv+20}]
    bar $xd [expr {$yv+8}] 5 0.3 18 {} [expr {$yv+7.905}] 1.0
    bar $xd [expr {$yv+20}] 5 0.3 14 {} [expr {$yv+19.905}] 1.0
    set g1 [gatestrip $xd [expr {$yv+8}] 5 0.3 18]
    set g2 [gatestrip $xd [expr {$yv+20}] 5 0.3 14]
    set xg [expr {$ax + $side*15.0}]
    r metal2 [expr {min($xg,$xd)-0.3}] [expr {$g1-0.16}] [expr {max($xg,$xd)+0.3}] [expr {$g1+0.16}]
    r metal2 [expr {min($xg,$xd)-0.3}] [expr {$g2-0.16}] [expr {max($xg,$xd)+0.3}] [expr {$g2+0.16}]
    r metal2 [expr {$xg-0.3}] [expr {$g1-0.16}] [expr {$xg+0.3}] [expr {$g2+0.16}]
    vstack [expr {$xg-0.5}] [expr {$yv+15.5}] [expr {$xg+0.5}] [expr {$yv+16.5}] 2 5
    r metal5 [expr {min($xg, $ax+$side*16.5)-0.6}] [expr {$yv+15.0}] [expr {max($xg, $ax+$side*16.5)+0.6}] [expr {$yv+17.0}]
    r metal3 [expr {$xg-0.3}] [expr {$yv+$yline-0.3}] [expr {$xg+0.3}] [expr {$yv+16.5}]
    tap_riser $net [expr {$yv+$yline}] $xg
}
r metal2 [expr {$ax-1.5}] [expr {$yv+6.905}] [expr {$ax+1.5}] [expr {$yv+8.905}]
r metal2 [expr {$ax-2.7}] [expr {$yv+18.905}] [expr {$ax+2.7}] [expr {$yv+20.905}]
r metal2 [expr {$ax-0.5}] [expr {$yv+3.0}] [expr {$ax+0.5}] [expr {$yv+20.0}]
r nwell [expr {$ax-14.6}] [expr {$yv+2.6}] [expr {$ax+14.6}] [expr {$yv+11.4}]
r nsd [expr {$ax-12.1}] [expr {$yv+3.1}] [expr {$ax+12.1}] [expr {$yv+4.3}]
r nsc [expr {$ax-12.0}] [expr {$yv+3.2}] [expr {$ax+12.0}] [expr {$yv+4.2}]
r metal1 [expr {$ax-12.06}] [expr {$yv+3.14}] [expr {$ax+12.06}] [expr {$yv+4.26}]
r via1 [expr {$ax-0.4}] [expr {$yv+3.4}] [expr {$ax+0.4}] [expr {$yv+4.0}]
ptap [expr {$ax-13.0}] [expr {$yv+23.6}] [expr {$ax+13.0}] [expr {$yv+24.6}]
pin vtune metal2 [expr {$ax-0.5}] [expr {$yv+12.0}] [expr {$ax+0.5}] [expr {$yv+13.0}]

# Place the coarse bank: switch on the axis, tp units left, tn units right
set ybb $yb
foreach b {0 1 2} {
    set n [expr {1 << $b}]
    set nf [expr {8 << $b}]
    set hb [expr {max(24.0, 12.0*$n)}]
    set oy [expr {$ybb + $hb/2.0}]
    mos m[expr {$b+1}] sg13_lv_nmos 20 0.13 $nf $ax $oy
    set yd [expr {$oy + 4.905}]
    set ys [expr {$oy - 5.095}]
    bar $ax $oy 20 0.13 $nf 0 $yd 1.0
    bar $ax $oy 20 0.13 $nf 1 $ys 1.0
    set gy [gatestrip $ax $oy 20 0.13 $nf]
    set half [expr {$nf*0.255 + 0.3}]
    ptap [expr {$ax-$half}] [expr {$oy-12.2}] [expr {$ax+$half}] [expr {$oy-11.2}]
    ptap [expr {$ax-$half}] [expr {$oy+11.2}] [expr {$ax+$half}] [expr {$oy+12.2}]
    pin code$b metal2 [expr {$ax-1.0}] [expr {$gy-0.16}] [expr {$ax+1.0}] [expr {$gy+0.16}]
    foreach side {-1 1} y [list $yd $ys] net [list b_net[expr {2*$b+1}] b_net[expr {2*$b+2}]] {
        set xs [expr {$ax + $side*14.5}]
        r metal2 [expr {min($xs,$ax)-0.8}] [expr {$y-1.0}] [expr {max($xs,$ax)+0.8}] [expr {$y+1.0}]
        vstack [expr {$xs-0.8}] [expr {$y-0.8}] [expr {$xs+0.8}] [expr {$y+0.8}] 2 5
        r metal5 [expr {min($xs, $ax+$side*17.5)-0.9}] [expr {$y-1.0}] [expr {max($xs, $ax+$side*17.5)+0.9}] [expr {$y+1.0}]
        for {set j 0} {$j < $n} {incr j} {
            set uy [expr {$oy + ($j - ($n-1)/2.0)*12.0}]
            cap c[expr {$side < 0 ? "l" : "r"}]$b$j 9.2 [expr {$ax+$side*22.0}] $uy
            r metal6 [expr {min($ax+$side*$spine, $ax+$side*26.0)}] [expr {$uy-2.0}] [expr {max($ax+$side*$spine, $ax+$side*26.0)}] [expr {$uy+2.0}]
        }
        if {$n > 1} {
            set u0 [expr {$oy - ($n-1)*6.0}]
            r metal5 [expr {$ax+$side*22.0-5.2}] [expr {$u0-5.2}] [expr {$ax+$side*22.0+5.2}] [expr {2*$oy-$u0+5.2}]
        }
        if {$side < 0} {
            r metal3 [expr {$xs-0.3}] $y [expr {$xs+0.3}] [expr {$y+2.8}]
            tap_riser $net [expr {$y+2.5}] $xs
        } else {
            tap_riser $net $y $xs
        }
    }
    set ybb [expr {$ybb + $hb}]
}

# Run the tank spines and label the tank ports
r metal6 [expr {$ax-$spine-6.0}] [expr {$blocktop+3.0}] [expr {$ax-$spine}] [expr {$yc+38.0}]
r metal6 [expr {$ax+$spine}] [expr {$blocktop+3.0}] [expr {$ax+$spine+6.0}] [expr {$yc+38.0}]
pin tp metal6 [expr {$ax-$spine-6.0}] [expr {$yt}] [expr {$ax-$spine}] [expr {$yt+2.0}]
pin tn metal6 [expr {$ax+$spine}] [expr {$yt}] [expr {$ax+$spine+6.0}] [expr {$yt+2.0}]
pin tail_p metal4 [expr {$ax-44.0}] [expr {$yt-8.0}] [expr {$ax-40.0}] [expr {$yt-5.5}]
pin tail_n metal5 [expr {$ax+30.0}] [expr {$yt-11.5}] [expr {$ax+34.0}] [expr {$yt-9.0}]

# Place the tap filter: eleven 50 um units on joined vss plates, the rhigh from vddl beside the block
set yf [expr {$yc + 51.2}]
set units 0
for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 4 && $units < 11} {incr col} {
        set xc [expr {$ax + ($col - 1.5)*52.0}]
        set yr [expr {$yf + 25.6 + $row*52.0}]
        cap c42_$units 50 $xc $yr
        if {$col < 3 && $units < 10} {
            r metal6 [expr {$xc+24.0}] [expr {$yr-5.0}] [expr {$xc+28.0}] [expr {$yr+5.0}]
            r metal5 [expr {$xc+25.0}] [expr {$yr-20.0}] [expr {$xc+27.0}] [expr {$yr-10.0}]
        }
        if {$row < 2 && $units + 4 < 11} {
            r metal6 [expr {$xc-5.0}] [expr {$yr+24.0}] [expr {$xc+5.0}] [expr {$yr+28.0}]
            r metal5 [expr {$xc-20.0}] [expr {$yr+25.0}] [expr {$xc-10.0}] [expr {$yr+27.0}]
        }
        incr units
    }
}
set xc [expr {$ax + 26.0}]
tap_riser var_bias [expr {$yf-8.0}] $xc
vstack [expr {$xc-0.5}] [expr {$yf-8.5}] [expr {$xc+0.5}] [expr {$yf-7.5}] 3 5
v via5 [expr {$xc-0.5}] [expr {$yf-8.5}] [expr {$xc+0.5}] [expr {$yf-7.5}]
r metal6 [expr {$xc-1.0}] [expr {$yf-9.0}] [expr {$xc+1.0}] [expr {$yf+2.0}]
set xc [expr {$ax + 90.0}]
tap_riser vss [expr {$yf-11.0}] $xc
vstack [expr {$xc-0.5}] [expr {$yf-11.5}] [expr {$xc+0.5}] [expr {$yf-10.5}] 3 5
r metal5 [expr {$xc-1.0}] [expr {$yf-11.5}] [expr {$xc+1.0}] [expr {$yf+1.0}]
set xh [expr {$rx + 3.0}]
place r22 [mk rhigh w 0.5 l 170 guard 0 bar 0] $xh 81.24
foreach y {-4.0 166.48} net {var_bias vddl} {
    r metal2 [expr {$xh-0.35}] [expr {$y-0.35}] [expr {$xh+0.35}] [expr {$y+0.35}]
    vstack [expr {$xh-0.2}] [expr {$y-0.2}] [expr {$xh+0.2}] [expr {$y+0.2}] 2 5
    tap_riser $net $y $xh 5
}

# Label supply and detector ports on the riser tops
foreach net {vcore vddl vss ibias_det bias_en det_clk det} {
    set x [dict get $riser $net]
    pin $net metal4 [expr {$x-0.15}] [expr {$blocktop-0.5}] [expr {$x+0.15}] $blocktop
}

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/$top.gds"}]
gds write $out
puts "wrote $out"
quit -noprompt
