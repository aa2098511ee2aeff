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
# neighbouring fingers, a riser from the middle of the run to y, a via, a track.
proc gate {name y fingers} {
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
        set x [finger $name [expr {($a + $b) / 2}]]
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
# ABBA in one diffusion, three fingers per unit: M1A M2A M2B M1B, drains
# outside, separate dummies at both ends, in its own substrate ring.
mos pair nfet_01v8_lvt 10 0.75 12 0 8.2 top
mos pairdl nfet_01v8_lvt 10 0.75 2 -7.87 8.2 top
mos pairdr nfet_01v8_lvt 10 0.75 2 7.87 8.2 top
gate pair 13.475 [span 3 8]
gate pair 13.975 {0 1 2 9 10 11}
track 13.475 -5.72 5.72
sd pair 4.0 [span 1 11 2]
sd pair 11.8 {0 2 10 12}
sd pair 12.5 {4 6 8}
track 12.5 -6.24 6.24
foreach {name x0 x1} {pairdl -9.6 -8.9 pairdr 8.9 9.6} {
    tie $name {0 1} {0 1 2}
    hwire m1 13.475 $x0 $x1 0.26
}
ring p -9.6 2.55 9.6 14.6

# NMOS CASCODES
# ABBA units of four fingers, M3 outside, gates on vcasn. The output
# tracks run the full width on both sides for equal loads.
foreach {name x} {M3a -8.775 M4a -2.925 M4b 2.925 M3b 8.775} {
    mos $name nfet_01v8 10 1 4 $x 20.25 top
    gate $name 25.525 {0 1 2 3}
}
track 25.525 -9.42 8.13
foreach {name s d} {M3a 16.0 24.0 M3b 16.0 24.0 M4a 16.6 24.6 M4b 16.6 24.6} {
    sd $name $s {1 3}
    sd $name $d {0 2 4}
}
foreach y {16.0 16.6} {track $y -10.065 10.065}
foreach y {24.0 24.6} {track $y -11.355 11.355}
foreach x {-5.5 5.5} {trunk $x {11.8 16.0}}
foreach x {-1.5 1.5} {trunk $x {12.5 16.6}}
ring p -15.6 14.6 12.1 26.2

# TAIL AND REPLICA SINK
# One diffusion of 3.2/0.5 units, gates on vbn_tail: ML x3 on nl, M9 x18 on
# cs, MT1 x2 on ta, MT2 x2 on tb, sources on vss between them. MLR copies a
# pair unit at vcm beside the pair.
mos tail nfet_01v8 3.2 0.5 25 0 0 top
mos taildl nfet_01v8 3.2 0.5 1 -10.86 0 top
mos taildr nfet_01v8 3.2 0.5 1 10.86 0 top
gate tail 1.875 [span 0 24]
sd tail -0.55 [span 4 20 2]
sd tail 0.05 {22}
sd tail 0.65 {24}
sd tail 0.65 {0 2}
drop tail -2.25 [span 1 25 2]
foreach name {taildl taildr} {
    tie $name {0} {0 1}
    drop $name -2.25 {0 1}
}
foreach x {-3.1 3.1} {trunk $x {-0.55 4.0}}
mos MLR nfet_01v8_lvt 10 0.75 2 -11.4 8.2 top
gate MLR 13.475 {0 1}
sd MLR 11.8 {0 2}
sd MLR 4.6 {1}
track 0.65 -8.295 -11.4
trunk -11.4 {0.65 4.6}
ring p -15.6 -2.25 11.95 2.55
ring p -15.6 2.55 -9.6 14.6

# LEVEL SHIFTER AND ITS FEED
# M10 is a diode on cs beside the pair, fed by M11 at the load's density;
# MCL3 clamps vcasn to vcm in power-down.
mos M10 nfet_01v8 1.15 1 1 -13.8 6.0 top
tie M10 {0} {0}
gate M10 6.85 {0}
sd M10 4.0 {1}
track 4.0 -5.2 -13.155
mos M11 pfet_01v8 10 1 1 -15.625 56.05 bottom
gate M11 50.73 {0}
sd M11 52.75 {0}
drop M11 61.75 {1}
mos MCL3 nfet_01v8_lvt 1 0.15 1 -14.5 19.5 bottom
gate MCL3 18.725 {0}
sd MCL3 25.525 {0}
sd MCL3 23.4 {1}
track 25.525 -17.4 -9.42
track 6.85 -13.8 -17.4
track 52.75 -16.27 -17.4
trunk -17.4 {6.85 25.525 52.75}

# PMOS LOAD AND CASCODES
# Cascodes as a cross-quad of eight-finger units, gates on vbp_cas. The load
# in one diffusion of two-finger units ABBAABBAAB (A = M5 on sn, B = M6 on sp)
# with sources on vdda between them and a dummy finger tied to vdda at each
# end. An n-tap row between the cascode rows keeps every device within 15 um
# of a tap.
foreach {name x cy side} {M7a -5.555 44.71 top M8a 5.555 44.71 top M8b -5.555 33.4 bottom M7b 5.555 33.4 bottom} {
    mos $name pfet_01v8_lvt 10 1 8 $x $cy $side
    gate $name [get $name pad] [span 0 7]
}
foreach {name d s} {M7a 48.35 40.35 M8a 48.95 40.95 M8b 29.6 37.8 M7b 29.0 37.2} {
    sd $name $d {0 2 4 6 8}
    sd $name $s {1 3 5 7}
}
track 28.08 -6.2 11.0
track 50.03 -6.2 12.15
trunk 11.0 {28.08 50.03}
foreach y {29.0 29.6 48.35 48.95} {track $y -10.715 10.715}
trunk -0.6 {24.0 29.0 48.35}
trunk 0.6 {24.6 29.6 48.95}
mos M56 pfet_01v8 10 1 22 0 56.05 bottom
gate M56 50.73 [span 1 20]
tie M56 {0} {0}
tie M56 {21} {22}
sd M56 51.75 {2 8 10 16 18}
sd M56 52.35 {4 6 12 14 20}
drop M56 61.75 [concat 0 [span 1 21 2] 22]
track 50.73 -16.7 16.915
foreach y {37.2 40.35 51.75} {track $y -11.61 14.95}
foreach y {37.8 40.95 52.35} {track $y -11.61 15.7}
ring n -18.25 27.4 19.6 39.05
ring n -18.25 39.05 19.6 61.75
rect nwell -18.25 27.4 19.6 61.75

# COMMON-MODE FEEDBACK
# Two rows of native 3.3 V devices in one diffusion each, facing a channel
# of five tracks: MC1 MC3 MC4 MC2 on ca above, MC5 MC7 MC8 MC6 on cb below,
# sense devices outside, vcm devices inside, dummies at the ends, in a
# thick-oxide tap ring. Tails MTC1 and MTC2 sit beside the pair, M12 and M13
# at the right of the load.
foreach {row cy side} {MCa 21.8 top MCb 18.6 bottom} {
    mos $row nfet_03v3_nvt 0.42 0.6 4 17.36 $cy $side
    sd $row 20.7 {0}
    sd $row 20.2 {2}
    sd $row 19.7 {4}
}
foreach {name x cy side} {MCal 14.545 21.8 top MCar 20.175 21.8 top MCbl 14.545 18.6 bottom MCbr 20.175 18.6 bottom} {
    mos $name nfet_03v3_nvt 0.42 0.6 1 $x $cy $side
    tie $name {0} {0 1}
}
foreach y {22.285 18.115} {
    hwire m1 $y 13.3 13.985 0.26
    hwire m1 $y 20.735 21.42 0.26
}
gate MCa 22.285 {1 2}
gate MCa 22.785 {0 3}
gate MCb 18.115 {1 2}
gate MCb 17.615 {0 3}
sd MCa 21.2 {1 3}
sd MCb 19.2 {1 3}
foreach y {22.285 18.115} {track $y 16.915 17.36}
track 23.4 -16.0 17.36
trunk 17.36 {18.115 22.285 23.4}
ring mvp 13.3 17.0 21.42 23.7
hwire m1 20.0 12.1 13.3 0.3

foreach name {MTC1 MTC2} x {11.15 13.45} {
    mos $name nfet_01v8_lvt 10 0.5 2 $x 8.2 top
    gate $name 13.475 {0 1}
    sd $name 12.0 {0 2}
    sd $name 4.6 {1}
}
track 13.475 11.15 14.9
track 1.875 0 14.9
trunk 14.9 {1.875 13.475}
track 0.05 7.505 11.15
track 0.65 9.085 13.45
trunk 11.15 {0.05 4.6}
trunk 13.45 {0.65 4.6}
track 21.2 11.9 16.47
track 19.2 14.2 16.47
trunk 11.9 {12.0 21.2}
trunk 14.2 {12.0 19.2}
ring p 9.6 2.55 15.0 14.6

mos M12 pfet_01v8 10 1 3 16.915 56.05 bottom
gate M12 50.73 {0 1 2}
sd M12 53.75 {0 2}
drop M12 61.75 {1 3}
mos M13 pfet_01v8_lvt 10 1 1 12.15 44.71 top
gate M13 50.03 {0}
sd M13 44.75 {1}
sd M13 45.75 {0}
track 44.75 12.795 16.45
track 45.75 11.505 19.0
track 20.7 14.95 15.58
track 20.2 16.45 17.36
track 19.7 15.7 19.14
trunk 14.95 {20.7 37.2 40.35 51.75}
trunk 15.7 {19.7 37.8 40.95 52.35}
trunk 16.45 {20.2 44.75 53.75}
stack 19.0 23.7
trunk 19.0 {23.7 45.75}

# POWER-DOWN CLAMPS AND INVERTER
mos MPI pfet_01v8 1 0.15 1 -17.28 56.05 bottom
gate MPI 55.23 {0}
sd MPI 57.75 {0}
drop MPI 61.75 {1}
mos MNI nfet_01v8 0.5 0.15 1 -13.0 0 top
gate MNI 0.525 {0}
sd MNI -1.2 {0}
drop MNI -2.25 {1}
foreach {name x d} {MCP1 -11.8 29.6 MCP2 -13.1 29.0} {
    mos $name pfet_01v8_lvt 4 0.35 1 $x 30.4 bottom
    gate $name 28.08 {0}
    sd $name $d {0}
    sd $name 31.5 {1}
}
foreach {name x d} {MCN1 -12.4 24.6 MCN2 -13.5 24.0} {
    mos $name nfet_01v8_lvt 4 0.15 1 $x 21.0 bottom
    gate $name 18.725 {0}
    sd $name $d {0}
    sd $name 23.4 {1}
}
track 24.0 -13.72 -11.355
track 24.6 -12.62 -11.355
track 29.0 -13.42 -10.715
track 29.6 -12.12 -10.715
track 0.525 -13.0 -18.1
track 18.725 -12.4 -18.1
track 55.23 -17.28 -18.1
trunk -18.1 {0.525 18.725 55.23}
track -1.2 -13.22 -18.8
track 28.08 -11.8 -18.8
track 57.75 -17.5 -18.8
trunk -18.8 {-1.2 28.08 57.75}

# BIAS TRUNKS
track 13.475 -11.92 -16.0
track 31.5 -11.48 -16.0
trunk -16.0 {13.475 23.4 31.5}
track 11.8 -10.36 -16.7
trunk -16.7 {11.8 50.73}

# LABELS
# Ports in the order of the schematic, then inner nets for probes
set port 0
foreach {name layer x y} {
    vdda m1 -18.37 45.0  vss m1 -15.72 0.0  vcm m3 -16.0 20.0  ginp m2 0.0 13.975
    ginn m2 0.0 13.475  outp m3 0.6 36.0  outn m3 -0.6 36.0  cmsp m2 17.36 22.785
    cmsn m2 17.36 17.615  pd m3 -18.1 10.0  vbn_tail m3 14.9 8.0  vbp_load m3 -16.7 30.0
    vbp_cas m3 11.0 36.0
} {pin $name $layer $x $y [incr port]}
foreach {name layer x y} {
    vcasn m3 -17.4 20.0  cs m2 0.0 4.0  xn m2 0.0 11.8  xp m2 0.52 12.5  sn m3 14.95 30.0  sp m3 15.7 30.0
} {pin $name $layer $x $y}

# Magic starts with an empty cell that writeall would try to save
cellname delete (UNNAMED)
writeall force
gds write ota
quit -noprompt
