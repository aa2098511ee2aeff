# HELPERS
# Lengths in um. A device is placed by the centre of its diffusion. Its gate
# contacts sit on one side only, so that drains and sources leave by the other.
# Metal1 runs vertical (stripes, risers), metal2 horizontal (tracks), metal3
# vertical (trunks between tracks).

proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {w 0.32}} {rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]}
proc vwire {layer x y0 y1 {w 0.4}} {rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1}

proc via {layer x y} {
    set h [dict get {via1 0.13 via2 0.14} $layer]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal2 track at y from x0 to x1
proc track {y x0 x1} {hwire m2 $y [expr {min($x0, $x1) - 0.2}] [expr {max($x0, $x1) + 0.2}]}

# Metal3 trunk at x, with a via to the metal2 track at each y
proc trunk {x ys} {
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach y $ys {via via2 $x $y}
}

# Metal1 ring to metal3
proc stack {x y} {
    via via1 $x $y
    hwire m2 $y [expr {$x - 0.3}] [expr {$x + 0.3}]
    via via2 $x $y
}

proc mos {name model w l nf cx cy side} {
    global dev
    # Tcl divides integers as integers
    foreach v {w l cx cy} {set $v [expr {double([set $v])}]}
    set pmos [string match pfet* $model]
    set pitch [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}]
    set half [expr {($nf * $pitch + 0.29) / 2 + ($pmos ? 0.18 : 0)}]
    # Extent beyond the diffusion on the contacted and the bare gate side
    set gate [expr {$pmos ? 0.5 : 0.44}]
    set bare [expr {$pmos ? 0.31 : 0.13}]
    set dir [expr {$side eq "top" ? 1 : -1}]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc [expr {$dir > 0}]
    dict set p botc [expr {$dir < 0}]
    set y0 [expr {$cy - $w / 2 - ($dir > 0 ? $bare : $gate)}]
    box [um [expr {$cx - $half}]] [um $y0] [um [expr {$cx - $half}]] [um $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    set b [box values]
    if {abs([lindex $b 3] - [lindex $b 1] - round(200 * ($w + $gate + $bare))) > 1
        || abs([lindex $b 2] - [lindex $b 0] - round(400 * $half)) > 1} {
        error "$name: the generator drew another size than expected"
    }
    set dev($name) [dict create cx $cx cy $cy w $w nf $nf pitch $pitch dir $dir \
        pad [expr {$cy + $dir * ($w / 2 + ($pmos ? 0.32 : 0.275))}] \
        padw [expr {(max($l - 0.16, 0.17) + 0.12) / 2}]]
}

proc get {name key} {global dev; return [dict get $dev($name) $key]}
proc stripe {name k} {expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [get $name pitch]}}
proc finger {name k} {expr {[get $name cx] + ($k - ([get $name nf] - 1) / 2.0) * [get $name pitch]}}
proc span {from to {step 1}} {
    set l {}
    for {set k $from} {$k <= $to} {incr k $step} {lappend l $k}
    return $l
}

# Stripes on metal1 out to y (a riser where y is off the diffusion)
proc riser {name k y} {
    set x [stripe $name $k]
    set cy [get $name cy]
    set hw [expr {[get $name w] / 2}]
    if {$y < $cy - $hw + 0.13} {
        vwire m1 $x $y [expr {$cy - $hw + 0.1}] 0.23
    } elseif {$y > $cy + $hw - 0.13} {
        vwire m1 $x [expr {$cy + $hw - 0.1}] $y 0.23
    }
    return $x
}

# Stripes to a metal2 track at y, one via each. A via1 needs metal1 past it
# on two opposite sides, and the stripes are narrower than the via.
proc sd {name y stripes} {
    set xs {}
    foreach k $stripes {
        set dy [expr {$y < [get $name cy] ? -0.2 : 0.2}]
        set x [riser $name $k [expr {$y + $dy}]]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
        via via1 $x $y
        lappend xs $x
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Stripes straight into the metal1 of a ring at y
proc drop {name y stripes} {foreach k $stripes {riser $name $k $y}}

# Gate contacts of the listed fingers: a metal1 bar over each run of
# neighbouring fingers, a riser from the middle of the run (or shifted from it)
# to y, a via, a track.
proc gate {name y fingers {shift 0}} {
    set pad [get $name pad]
    set hp [get $name padw]
    set runs {}
    foreach k [lsort -integer $fingers] {
        if {[llength $runs] && [lindex $runs end end] == $k - 1} {
            lset runs end end $k
        } else {
            lappend runs [list $k $k]
        }
    }
    set xs {}
    foreach run $runs {
        lassign $run a b
        set x [expr {[finger $name [expr {($a + $b) / 2}]] + $shift}]
        hwire m1 $pad [expr {min([finger $name $a] - $hp, $x - 0.3)}] [expr {max([finger $name $b] + $hp, $x + 0.3)}] 0.26
        if {abs($y - $pad) > 0.01} {vwire m1 $x $pad [expr {$y + ($y > $pad ? 0.2 : -0.2)}] 0.26}
        via via1 $x $y
        lappend xs $x
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Dummy: the gate contacts of the fingers shorted to the stripes on metal1,
# on the gate side. Only outer stripes, or stripes between listed fingers.
proc tie {name fingers stripes} {
    set pad [get $name pad]
    set dir [get $name dir]
    set hp [get $name padw]
    set xs {}
    foreach k $fingers {lappend xs [expr {[finger $name $k] - $hp}] [expr {[finger $name $k] + $hp}]}
    foreach k $stripes {
        set x [stripe $name $k]
        lappend xs [expr {$x - 0.115}] [expr {$x + 0.115}]
        vwire m1 $x [expr {[get $name cy] + $dir * ([get $name w] / 2 - 0.3)}] $pad 0.23
    }
    hwire m1 $pad [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.26
}

# Substrate or well ring on its centre line: tap, li and metal1 all round.
# The li is wider than the contacts so that it covers them by 0.08 at corners.
proc ring {kind x0 y0 x1 y1} {
    lassign [dict get {p {psd psc} n {nsd nsc} mvp {mvpsd mvpsc}} $kind] diff cont
    set layers [list $diff 0.205 li 0.165 $cont 0.085 mcon 0.085 m1 0.145]
    if {$kind eq "n"} {lappend layers nwell 0.385}
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        foreach {layer g} $layers {
            rect $layer [expr {$a - $g}] [expr {$b - $g}] [expr {$c + $g}] [expr {$d + $g}]
        }
    }
}

proc pin {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {port make $port}
}

load ota

# INPUT PAIR
# ABBA in one diffusion, six fingers per unit: M1A M2A M2B M1B, sources at
# both ends and between the units, so that xn and xp each have six inner
# drain stripes. Separate dummies at both ends, in its own substrate ring.
# Fingers of 8 um, so that the units and their gate tracks fit the row.
mos pair nfet_01v8_lvt 8 0.75 24 0 9.2 top
mos pairdl nfet_01v8_lvt 8 0.75 2 -14.11 9.2 top
mos pairdr nfet_01v8_lvt 8 0.75 2 14.11 9.2 top
gate pair 13.475 [span 6 17] 0.52
gate pair 13.975 [concat [span 0 5] [span 18 23]] 0.52
track 13.475 -9.36 9.36
sd pair 5.8 [span 0 24 2]
sd pair 11.8 {1 3 5 19 21 23}
sd pair 12.5 {7 9 11 13 15 17}
track 12.5 -11.44 11.44
foreach {name x0 x1} {pairdl -15.84 -15.15 pairdr 15.15 15.84} {
    tie $name {0 1} {0 1 2}
    hwire m1 13.475 $x0 $x1 0.26
}
ring p -15.84 2.55 15.84 14.6

# NMOS CASCODES
# ABBA units of six fingers, M3 outside, gates on vcasn. The output
# tracks run the full width on both sides for equal loads. The row is wider
# than the pair's and reaches past its ring on the left, where the output
# clamps stand.
foreach {name x} {M3a -12.555 M4a -5.625 M4b 1.305 M3b 8.235} {
    mos $name nfet_01v8 10 0.75 6 $x 20.25 top
    gate $name 25.525 [span 0 5]
}
track 25.525 -13.075 7.715
foreach {name s d} {M3a 16.0 24.0 M3b 16.0 24.0 M4a 16.6 24.6 M4b 16.6 24.6} {
    sd $name $s {1 3 5}
    sd $name $d {0 2 4 6}
}
foreach y {16.0 16.6} {track $y -14.635 10.315}
foreach y {24.0 24.6} {track $y -15.675 11.355}
foreach x {-5.5 5.5} {trunk $x {11.8 16.0}}
foreach x {-1.5 1.5} {trunk $x {12.5 16.6}}
ring p -18.8 14.6 12.1 26.2

# TAIL AND REPLICA SINK
# One diffusion of 3.2/0.5 units on vbn_tail, symmetric about its centre: an
# ML string (S) at each end, M9 pairs on cs (M) and ML groups (G) between,
# S MMM G MMM G MMM S. A string is ML2 on vss and ML1 on nl with nm between;
# a group is two strings that share nl. Sources on vss between the units.
mos tail nfet_01v8 3.2 0.5 30 0 0 top
mos taildl nfet_01v8 3.2 0.5 1 -12.835 0 top
mos taildr nfet_01v8 3.2 0.5 1 12.835 0 top
gate tail 1.875 [span 0 29]
sd tail -0.55 {3 5 7 13 15 17 23 25 27}
sd tail 0.05 {1 9 11 19 21 29}
sd tail 0.65 {0 10 20 30}
drop tail -2.25 {2 4 6 8 12 14 16 18 22 24 26 28}
foreach name {taildl taildr} {
    tie $name {0} {0 1}
    drop $name -2.25 {0 1}
}
foreach x {-3.1 3.1} {trunk $x {-0.55 5.8}}
ring p -15.84 -2.25 30.9 2.55

# MLR, the pair's replica at vcm, beside the pair in the ring of the sense
# tails. Its source reaches nl on the tail row past the pair's dummy.
mos MLR nfet_01v8_lvt 10 0.75 2 17.57 8.2 top
gate MLR 13.975 {0 1}
track 13.975 13.0 17.05
sd MLR 11.2 {0 2}
track 11.2 16.53 30.3
sd MLR 4.6 {1}
track 4.6 14.7 17.57
track 0.65 11.85 14.7
trunk 14.7 {0.65 4.6}

# LEVEL SHIFTER AND ITS FEED
# M10 is a diode on cs beside the pair, in a ring of its own, fed by M11 at
# the load's density; MCL3 clamps vcasn to vdda in power-down.
mos M10 nfet_01v8 1.4 1 1 -17.175 5.875 top
tie M10 {0} {0}
gate M10 6.85 {0}
sd M10 5.8 {1}
track 5.8 -16.53 -12.48
ring p -18.8 2.55 -15.84 14.6
mos M11 pfet_01v8 10 1 1 -15.625 56.05 bottom
gate M11 50.73 {0}
sd M11 52.75 {0}
drop M11 61.75 {1}
mos MCL3 pfet_01v8 1 0.15 1 -13.3 56.05 bottom
gate MCL3 54.7 {0}
sd MCL3 58.35 {0}
drop MCL3 61.75 {1}
track 25.525 -17.4 -13.075
track 6.85 -17.175 -17.4
track 52.75 -16.27 -17.4
track 58.35 -13.52 -17.4
trunk -17.4 {6.85 25.525 52.75 58.35}

# PMOS LOAD AND CASCODES
# Cascodes as a cross-quad of eight-finger units, gates on vbp_cas. The fixed
# share in one diffusion of two-finger units ABBAABBA (A = M5 on sn, B = M6
# on sp) with sources on vdda between them and a dummy finger tied to vdda at
# each end. The steered share beside it, mirrored about its diode MPD:
# M5S M6S, MPD, M6S M5S, dummies outside. An n-tap row between the cascode
# rows keeps every device within 15 um of a tap.
foreach {name x cy side} {M7a -5.555 44.71 top M8a 5.555 44.71 top M8b -5.555 33.4 bottom M7b 5.555 33.4 bottom} {
    mos $name pfet_01v8_lvt 10 1 8 $x $cy $side
    gate $name [get $name pad] [span 0 7]
}
foreach {name d s} {M7a 48.35 40.35 M8a 48.95 40.95 M8b 29.6 37.8 M7b 29.0 37.2} {
    sd $name $d {0 2 4 6 8}
    sd $name $s {1 3 5 7}
}
track 28.08 -6.2 13.5
track 50.03 -6.2 13.5
trunk 11.0 {28.08 50.03}
foreach y {29.0 29.6 48.35 48.95} {track $y -10.715 10.715}
trunk -0.6 {24.0 29.0 48.35}
trunk 0.6 {24.6 29.6 48.95}
mos M56 pfet_01v8 10 1 18 0 56.05 bottom
gate M56 50.73 [span 1 16]
tie M56 {0} {0}
tie M56 {17} {18}
sd M56 57.0 {2 8 10 16}
sd M56 57.6 {4 6 12 14}
drop M56 61.75 [concat 0 [span 1 17 2] 18]
track 50.73 -15.625 30.3
foreach {name x} {steerdl 12.955 steerdr 21.495} {
    mos $name pfet_01v8 5 0.5 1 $x 58.55 bottom
    tie $name {0} {0 1}
    drop $name 61.75 {0 1}
}
mos steerl pfet_01v8 5 0.5 2 15.09 58.55 bottom
mos steerr pfet_01v8 5 0.5 2 19.36 58.55 bottom
mos MPD pfet_01v8 6.65 0.5 1 17.225 57.725 bottom
foreach name {steerl steerr} {
    gate $name 54.08 {0 1}
    drop $name 61.75 {1}
}
sd steerl 57.0 {0}
sd steerl 57.6 {2}
sd steerr 57.6 {0}
sd steerr 57.0 {2}
gate MPD 54.08 {0}
sd MPD 58.2 {0}
drop MPD 61.75 {1}
track 54.08 14.695 18.965
track 37.2 -11.7 9.425
track 40.35 -11.7 -1.685
track 57.0 -11.7 20.15
trunk -11.7 {37.2 40.35 57.0}
track 37.8 -9.425 11.7
track 40.95 1.685 11.7
track 57.6 -6.45 18.57
trunk 11.7 {37.8 40.95 57.6}
ring n -18.25 27.4 30.9 39.05
ring n -18.25 39.05 30.9 61.75
rect nwell -18.25 27.4 30.9 61.75

# COMMON-MODE FEEDBACK
# Sense pairs: two rows of 5 V natives facing a channel of gate tracks, cross
# coupled so that the output halves (MCA1 on cmsp, MCB1 on cmsn) and the vcm
# halves (MCA2, MCB2) share a centre, dummies at the row ends, in a
# thick-oxide tap ring. Row A is cf MCA1 ca MCA2 cv, row B cv MCB2 cb MCB1 cf.
# The vcm risers are shifted off the finger centres so that they pass the
# risers of the other row.
mos nativea nfet_05v0_nvt 2.4 3.4 2 22.07 23.6 bottom
mos nativeb nfet_05v0_nvt 2.4 3.4 2 22.07 17.8 top
foreach {name x cy side ring} {nativeal 15.945 23.6 bottom 25.6 nativear 28.195 23.6 bottom 25.6
        nativebl 15.945 17.8 top 15.8 nativebr 28.195 17.8 top 15.8} {
    mos $name nfet_05v0_nvt 2.4 3.4 1 $x $cy $side
    tie $name {0} {0 1}
    drop $name $ring {0 1}
}
gate nativea 21.3 {0}
gate nativea 20.7 {1} -0.8
gate nativeb 20.7 {0} 0.8
gate nativeb 20.1 {1}
track 20.7 13.0 23.115
trunk 13.0 {13.975 20.7 23.4}
sd nativea 24.2 {0}
sd nativea 23.6 {1}
sd nativea 23.0 {2}
sd nativeb 18.4 {0}
sd nativeb 17.8 {1}
sd nativeb 17.2 {2}
ring mvp 13.3 15.8 30.84 25.6
hwire m1 16.5 12.1 13.3 0.3

# Sense tails: one tail unit each under an lvt self cascode; MTA and MTB
# share a source in the tail row, MTCB and MTCA stand beside MLR.
mos sensetail nfet_01v8 3.2 0.5 2 14.61 0 top
mos sensetaildr nfet_01v8 3.2 0.5 1 16.385 0 top
gate sensetail 1.875 {0 1}
sd sensetail 0.05 {0}
sd sensetail 0.65 {2}
drop sensetail -2.25 {1}
tie sensetaildr {0} {0 1}
drop sensetaildr -2.25 {0 1}
track 1.875 -0.395 16.3
foreach name {MTCB MTCA} x {20.12 22.42} {
    mos $name nfet_01v8_lvt 10 0.5 2 $x 8.2 top
    gate $name 13.475 {0 1}
    sd $name 4.6 {1}
}
sd MTCA 12.6 {0 2}
sd MTCB 12.0 {0 2}
track 13.475 16.3 22.025
trunk 16.3 {1.875 13.475}
track 0.05 13.82 21.5
track 4.6 21.5 22.42
trunk 21.5 {0.05 4.6}
track 0.65 15.4 19.3
track 4.6 19.3 20.12
trunk 19.3 {0.65 4.6}
trunk 22.07 {12.6 23.6}
track 12.0 20.91 21.0
track 17.8 21.0 22.07
trunk 21.0 {12.0 17.8}
ring p 15.84 2.55 30.9 14.6

# Folds: each half of an MF or MV string is two fingers of half its width, so
# that the strings fit the cascode rows: vdda MF2 fm MF1 cf MF1 fm MF2 vdda
# twice, a dummy finger at each end. MF in the upper row over MV in the lower
# one, the same fingers at the same places; their lvt cascodes beside them.
mos MFC pfet_01v8_lvt 7 0.5 1 13.5 46.21 top
gate MFC 50.03 {0}
sd MFC 42.4 {0}
sd MFC 41.8 {1}
mos MF pfet_01v8 9.1 1 10 21.545 45.16 top
gate MF 50.73 [span 1 8]
tie MF {0} {0}
tie MF {9} {10}
drop MF 39.05 {0 1 5 9 10}
sd MF 41.2 {2 4 6 8}
sd MF 41.8 {3 7}
mos MVC pfet_01v8_lvt 5 0.5 1 13.5 30.9 bottom
gate MVC 28.08 {0}
sd MVC 35.2 {0}
sd MVC 34.6 {1}
mos MV pfet_01v8 6.85 1 10 21.545 31.825 bottom
gate MV 28.08 [span 1 8]
tie MV {0} {0}
tie MV {9} {10}
drop MV 39.05 {0 1 5 9 10}
sd MV 34.0 {2 4 6 8}
sd MV 34.6 {3 7}
track 28.08 20.9 30.3
trunk 30.3 {11.2 28.08 50.73}

# Fold mirrors: 3.2/0.5 units in the tail row, in pairs that share a source,
# MNM MNM, MND MNM, MVD MVM, dummies at the ends. Each unit has one end of a
# diffusion and one shared stripe, so all six see the same edges.
foreach {name x} {mirrordl 18.015 mirrordr 29.405} {
    mos $name nfet_01v8 3.2 0.5 1 $x 0 top
    tie $name {0} {0 1}
    drop $name -2.25 {0 1}
}
foreach {name x} {gaina 20.54 gainb 23.71 fold 26.88} {
    mos $name nfet_01v8 3.2 0.5 2 $x 0 top
    gate $name 1.875 {0 1}
    drop $name -2.25 {1}
}
sd gaina -0.55 {0 2}
sd gainb -0.55 {2}
sd gainb 0.05 {0}
sd fold 0.65 {0}
sd fold -1.15 {2}
track 1.875 19.895 25.3
track 1.875 26.235 26.9
track -0.55 18.6 25.0
track 0.05 [stripe gainb 0] 25.3
track 0.65 [stripe fold 0] 26.9
track -1.15 [stripe fold 2] 28.9

# Fold diode clamps
foreach {name x d s} {MCH 25.8 0 1 MCW 26.83 1 0} {
    mos $name nfet_01v8 0.5 0.15 1 $x 3.6 top
    gate $name 4.7 {0}
    sd $name 3.6 [list $d]
    drop $name 2.55 [list $s]
}
track 3.6 25.3 25.58
track 3.6 26.9 27.05
track 2.55 -18.1 24.4
trunk 24.4 {2.55 4.7}
track 4.7 24.4 26.83

# Steered gate clamp
mos MCG pfet_01v8 1 0.15 1 23.06 56.05 bottom
gate MCG 54.7 {0}
sd MCG 58.2 {0}
drop MCG 61.75 {1}
track 58.2 16.83 22.84

# Fold nets between the rows
trunk 18.6 {-0.55 54.08 58.2}
trunk 25.3 {0.05 1.875 3.6 42.4}
trunk 26.9 {0.65 1.875 3.6 35.2}
trunk 28.9 {-1.15 17.2 24.2 41.8}
trunk 29.6 {18.4 23.0 34.6}
track 42.4 12.855 25.3
track 41.8 14.145 28.9
track 35.2 12.855 26.9
track 34.6 14.145 29.6
track 24.2 18.38 28.9
track 17.2 25.76 28.9
track 23.0 25.76 29.6
track 18.4 18.38 29.6

# POWER-DOWN CLAMPS AND INVERTER
mos MPI pfet_01v8 1 0.15 1 -17.28 56.05 bottom
gate MPI 55.23 {0}
sd MPI 57.75 {0}
drop MPI 61.75 {1}
mos MNI nfet_01v8 0.5 0.15 1 -14.3 0 top
gate MNI 0.525 {0}
sd MNI -1.2 {0}
drop MNI -2.25 {1}
foreach {name x d} {MCP1 -11.8 29.6 MCP2 -13.1 29.0} {
    mos $name pfet_01v8_lvt 4 0.35 1 $x 30.4 bottom
    gate $name 28.08 {0}
    sd $name $d {0}
    sd $name 31.5 {1}
}
foreach {name x d} {MCN1 -16.72 24.6 MCN2 -17.82 24.0} {
    mos $name nfet_01v8_lvt 4 0.15 1 $x 21.0 bottom
    gate $name 18.725 {0}
    sd $name $d {0}
    sd $name 23.4 {1}
}
track 24.0 -18.04 -15.675
track 24.6 -16.94 -15.675
track 29.0 -13.42 -10.715
track 29.6 -12.12 -10.715
track 0.525 -14.3 -18.1
track 18.725 -16.72 -18.1
track 55.23 -17.28 -18.1
trunk -18.1 {0.525 2.55 18.725 55.23}
track -1.2 -14.52 -18.8
track 28.08 -11.8 -18.8
track 57.75 -17.5 -18.8
track 54.7 -18.8 23.06
trunk -18.8 {-1.2 28.08 54.7 57.75}

# BIAS TRUNKS
track 23.4 -17.6 13.0
track 31.5 -11.48 -16.0
trunk -16.0 {23.4 31.5}

# LABELS
# Ports in the order of the schematic, then inner nets for probes
set port 0
foreach {name layer x y} {
    vdda m1 -18.37 45.0  vss m1 -15.72 0.0  vcm m3 -16.0 27.0  ginp m2 0.0 13.975
    ginn m2 -2.0 13.475  outp m3 0.6 36.0  outn m3 -0.6 36.0  cmsp m2 20.225 21.3
    cmsn m2 23.915 20.1  pd m3 -18.1 10.0  vbn_tail m3 16.3 8.0  vbp_load m3 30.3 40.0
    vbp_cas m3 11.0 36.0
} {pin $name $layer $x $y [incr port]}
foreach {name layer x y} {
    vcasn m3 -17.4 20.0  cs m2 0.52 5.8  xn m2 0.0 11.8  xp m2 0.52 12.5  sn m3 -11.7 45.0
    sp m3 11.7 45.0  cg m3 18.6 10.0
} {pin $name $layer $x $y}

# Magic starts with an empty cell that writeall would try to save
cellname delete (UNNAMED)
writeall force
gds write ota
quit -noprompt
