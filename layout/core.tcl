# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# run from the project root; writes build/layout/core.gds and core.mag
# every length below is in Magic internal units of 5 nm

set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out
units internal
snap internal
load core -silent

proc um {value} { return [expr {int(round($value / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# netlists

proc read_spice {path} {
    set lines {}
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set cells [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports($name) [lrange $words 2 end]
            set found($name) {}
        } elseif {[string index $first 0] eq "x" && [info exists name]} {
            set params [dict create]
            set nets {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([a-zA-Z]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nets $word
                }
            }
            set model [lindex $nets end]
            lappend found($name) [list [lindex $words 0] [lrange $nets 0 end-1] $model $params]
        } elseif {$first eq ".ends"} {
            dict set cells $name [dict create ports $ports($name) devices $found($name)]
            unset name
        }
    }
    return $cells
}

# flattened core: device name -> {model nets params}, nets in lower case
set blocks [dict create]
foreach block {rtrim capbank integ} {
    set blocks [dict merge $blocks [read_spice $root/build/netlist/$block.spice]]
}
set top [read_spice $root/spice/core.spice]
set core_ports [dict get $top core ports]
set devices [dict create]
foreach instance [dict get $top core devices] {
    lassign $instance name nets model
    set prefix [string tolower $name]
    set map [dict create]
    foreach port [dict get $blocks $model ports] net $nets {
        dict set map [string tolower $port] [string tolower $net]
    }
    foreach device [dict get $blocks $model devices] {
        lassign $device dname dnets dmodel dparams
        set flat {}
        foreach net $dnets {
            set net [string tolower $net]
            if {[dict exists $map $net]} {
                lappend flat [dict get $map $net]
            } else {
                lappend flat $prefix/$net
            }
        }
        dict set devices $prefix.[string tolower $dname] [list $dmodel $flat $dparams]
    }
}
set drawn [dict create]

# device cells: terminals and outline read back from the cell that the kit's generator wrote

proc cell_shapes {def} {
    writeall force $def
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]
    set layer ""
    set shapes {}
    set labels {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                lappend shapes [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            lappend labels [list $name [expr {$x * $scale}] [expr {$y * $scale}]]
        } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    if {[info exists fixed]} {
        set outline $fixed
    } else {
        set outline [lrange [lindex $shapes 0] 1 4]
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            lassign $outline a b c d
            set outline [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return [list $outline $shapes $labels]
}

# the upper right corner of a cell placed with its outline's lower left at x y
proc extent {x y outline} {
    lassign $outline x1 y1 x2 y2
    return [list [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# places one generated cell with its outline's lower left at x y; returns the offset to parent units
proc place {name generator x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    lassign [cell_shapes $def] outline shapes labels
    set dx [expr {$x - [lindex $outline 0]}]
    set dy [expr {$y - [lindex $outline 1]}]
    return [list $dx $dy $outline $shapes $labels]
}

# terminals: {net x y direction}, a metal2 drop from x y to the row's channel above (up) or below (down)

set terminals {}

# rectangles whose x ranges overlap are one strip or one pad
proc group_by_x {rects} {
    set groups {}
    foreach r [lsort -integer -index 0 $rects] {
        lassign $r x1 y1 x2 y2
        if {[llength $groups] && $x1 <= [lindex $groups end 2]} {
            lassign [lindex $groups end] a b c d
            lset groups end [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        } else {
            lappend groups $r
        }
    }
    return $groups
}

# a via1 under a diffusion strip and the start of its metal2 drop
proc strip_down {net xc yb} {
    rect metal1 [expr {$xc - 30}] [expr {$yb - 70}] [expr {$xc + 30}] [expr {$yb + 20}]
    rect via1 [expr {$xc - 20}] [expr {$yb - 60}] [expr {$xc + 20}] [expr {$yb - 20}]
    rect metal2 [expr {$xc - 20}] [expr {$yb - 60}] [expr {$xc + 20}] [expr {$yb - 10}]
    lappend ::terminals [list $net $xc [expr {$yb - 60}] down]
}

proc mos {name model nets params x y nf} {
    set total [magic::spice2float [dict get $params w]]
    set length [magic::spice2float [dict get $params l]]
    set finger [expr {$total / $nf * 1e6}]
    lassign [place $name $model $x $y w $finger l [expr {$length * 1e6}] nf $nf topc 1 botc 0 \
        viasrc 0 viadrn 0 conn_gates 1 guard 0] dx dy outline shapes
    set strips {}
    set pads {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set r [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        if {$layer in {ndiffc pdiffc}} { lappend strips $r }
        if {$layer eq "via1" && $y1 > 0} { lappend pads $r }
    }
    set k 0
    foreach strip [group_by_x $strips] {
        lassign $strip x1 y1 x2 y2
        strip_down [lindex $nets [expr {$k % 2 == 0 ? 0 : 2}]] [expr {($x1 + $x2) / 2}] $y1
        incr k
    }
    if {$k != $nf + 1} { error "$name: $k diffusion strips for $nf fingers" }
    foreach pad [group_by_x $pads] {
        lassign $pad x1 y1 x2 y2
        lappend ::terminals [list [lindex $nets 1] [expr {($x1 + $x2) / 2}] $y2 up]
    }
    return [extent $x $y $outline]
}

# a poly resistor segment; each net goes to the end that meets the previous segment's same net
proc resistor {name nets w l x y {generator rppd}} {
    lassign [place $name $generator $x $y w $w l $l guard 0 bar 0] dx dy outline shapes labels
    foreach label $labels {
        lassign $label pin lx ly
        set end($pin) [list [expr {$lx + $dx}] [expr {$ly + $dy}]]
    }
    set side [dict create]
    foreach terminal [lrange $::terminals end-1 end] {
        dict set side [lindex $terminal 0] [lindex $terminal 3]
    }
    lassign $nets top bottom
    if {([dict exists $side $top] && [dict get $side $top] eq "down") ||
        ([dict exists $side $bottom] && [dict get $side $bottom] eq "up")} {
        lassign $nets bottom top
    }
    lassign $end(R1) xc yc
    rect metal2 [expr {$xc - 20}] $yc [expr {$xc + 20}] [expr {$yc + 50}]
    lappend ::terminals [list $top $xc [expr {$yc + 50}] up]
    lassign $end(R2) xc yc
    rect metal2 [expr {$xc - 20}] [expr {$yc - 50}] [expr {$xc + 20}] $yc
    lappend ::terminals [list $bottom $xc [expr {$yc - 50}] down]
    return [extent $x $y $outline]
}

# one square of each contact layer given, centred on xc yc
proc via_stack {xc yc layers} {
    foreach layer $layers {
        set half [expr {$layer eq "via5" ? 70 : 60}]
        rect $layer [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    }
}

# a MIM unit with both plates brought down to metal2: the top plate above the unit and the bottom
# below, or the other way round where the top plate must reach the switches under the array
proc cmim {name nets w x y {slot 0} {down 0}} {
    set size [um [expr {$w + 1.2}]]
    set inset [expr {max(0, ($slot - $size) / 2)}]
    set lift [expr {[um 3.2] + $inset}]
    lassign [place $name cap_cmim [expr {$x + $inset}] [expr {$y + $lift}] w $w l $w] dx dy outline
    lassign $outline x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2 + $dx}]
    lappend ::stacks $xc
    set top [expr {$y2 + $dy}]
    set bottom [expr {$y1 + $dy}]
    if {$down} {
        rect metal6 [expr {$xc - 200}] [expr {$bottom - 640}] [expr {$xc + 200}] [expr {$bottom + 600}]
        rect metal5 [expr {$xc - 120}] [expr {$bottom - 480}] [expr {$xc + 120}] [expr {$bottom - 240}]
        via_stack $xc [expr {$bottom - 360}] {via5 via4 via3 via2}
        rect metal2 [expr {$xc - 20}] [expr {$bottom - 660}] [expr {$xc + 20}] [expr {$bottom - 360}]
        lappend ::terminals [list [lindex $nets 0] $xc [expr {$bottom - 660}] down]
        rect metal5 [expr {$xc - 120}] [expr {$top - 10}] [expr {$xc + 120}] [expr {$top + 360}]
        via_stack $xc [expr {$top + 240}] {via4 via3 via2}
        rect metal2 [expr {$xc - 20}] [expr {$top + 240}] [expr {$xc + 20}] [expr {$top + 540}]
        lappend ::terminals [list [lindex $nets 1] $xc [expr {$top + 540}] up]
    } else {
        rect metal6 [expr {$xc - 200}] [expr {$top - 600}] [expr {$xc + 200}] [expr {$top + 640}]
        rect metal5 [expr {$xc - 120}] [expr {$top + 240}] [expr {$xc + 120}] [expr {$top + 480}]
        via_stack $xc [expr {$top + 360}] {via5 via4 via3 via2}
        rect metal2 [expr {$xc - 20}] [expr {$top + 360}] [expr {$xc + 20}] [expr {$top + 660}]
        lappend ::terminals [list [lindex $nets 0] $xc [expr {$top + 660}] up]
        rect metal5 [expr {$xc - 120}] [expr {$bottom - 360}] [expr {$xc + 120}] [expr {$bottom + 10}]
        via_stack $xc [expr {$bottom - 240}] {via4 via3 via2}
        rect metal2 [expr {$xc - 20}] [expr {$bottom - 540}] [expr {$xc + 20}] [expr {$bottom - 240}]
        lappend ::terminals [list [lindex $nets 1] $xc [expr {$bottom - 540}] down]
    }
    return [list [expr {$x + max($slot, $x2 - $x1)}] [expr {$top + $inset + 700}]]
}

# substrate and well ties, drawn in place
proc tap {kind net x y} {
    set diff [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    rect $diff $x $y [expr {$x + 120}] [expr {$y + 240}]
    rect ${diff}cont [expr {$x + 30}] [expr {$y + 30}] [expr {$x + 90}] [expr {$y + 210}]
    strip_down $net [expr {$x + 60}] [expr {$y + 30}]
    return [list [expr {$x + 120}] [expr {$y + 240}]]
}

# rows: each row is its own cell, placed in core once the channel below it is known

proc instance_name {key} { return [string map {. _ / _ # _} $key] }

proc draw_item {item x y well} {
    global devices drawn fingers
    set kind [lindex $item 0]
    switch -- $kind {
        ptap { return [tap ptap vss $x $y] }
        ntap { return [tap ntap [lindex $item 1] $x $y] }
        gap { return [list [expr {$x + [um [lindex $item 1]] - 120}] $y] }
        dummyr { return [resistor dummy[incr ::dummies] {vss vss} [lindex $item 1] [lindex $item 2] $x $y] }
        dummyc { return [cmim dummy[incr ::dummies] {vss vss} [lindex $item 1] $x $y $::unit_slot] }
        part - segment {
            set key [lindex $item 1]
            set index [lindex $item 2]
            set count [lindex $item 3]
        }
        default {
            set key $kind
            set index 1
            set count 1
        }
    }
    lassign [dict get $devices $key] model nets params
    dict incr drawn $key
    set name [instance_name $key]_$index
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set body [expr {$model eq "sg13_lv_nmos" ? "vss" : $well}]
            if {[lindex $nets 3] ne $body} { error "$key: body [lindex $nets 3] drawn in $body" }
            set nf [expr {[dict exists $fingers $key] ? [dict get $fingers $key] : [dict get $params ng]}]
            set part [dict replace $params w [expr {[magic::spice2float [dict get $params w]] / $count}]]
            return [mos $name $model $nets $part $x $y $nf]
        }
        rppd - rsil {
            set length [expr {[magic::spice2float [dict get $params l]] * 1e6 / $count}]
            set ends [list [lindex $nets 0] [lindex $nets 1]]
            if {$count > 1} {
                set ends [list [expr {$index == 1 ? [lindex $nets 0] : "$key#[expr {$index - 1}]"}] \
                               [expr {$index == $count ? [lindex $nets 1] : "$key#$index"}]]
            }
            return [resistor $name $ends [expr {[magic::spice2float [dict get $params w]] * 1e6}] $length $x $y $model]
        }
        cap_cmim {
            return [cmim $name $nets [expr {[magic::spice2float [dict get $params w]] * 1e6}] $x $y $::unit_slot \
                [expr {$key in $::plate_down}]]
        }
    }
    error "$key: no drawing for $model"
}

proc draw_items {items x y well} {
    set top $y
    foreach item $items {
        if {[lindex $item 0] eq "well"} {
            set net [lindex $item 1]
            set start [expr {$x + 200}]
            lassign [draw_items [lrange $item 2 end] $start $y $net] end height
            rect nwell [expr {$start - 140}] [expr {$y - 140}] [expr {$end + 140}] [expr {$height + 140}]
            set x [expr {$end + 320}]
        } else {
            lassign [draw_item $item $x $y $well] end height
            set x [expr {$end + 120}]
        }
        set top [expr {max($top, $height)}]
    }
    return [list [expr {$x - 120}] $top]
}

proc draw_row {index items} {
    set ::terminals {}
    load row$index -silent
    draw_items $items 0 0 ""
    select top cell
    set bbox [box values]
    set found $::terminals
    load core
    return [list $bbox $found]
}

# channel tracks by the left-edge rule: a net takes the lowest track free over its span, and a
# quiet net also keeps the tracks beside it free
proc assign_tracks {spans} {
    set ends {}
    set track [dict create]
    foreach net [lsort -command {apply {{a b} {upvar 1 spans s; expr {[lindex [dict get $s $a] 0] - [lindex [dict get $s $b] 0]}}}} [dict keys $spans]] {
        lassign [dict get $spans $net] start end
        set width [expr {$net in $::quiet ? 3 : 1}]
        for {set t 0} 1 {incr t} {
            set free 1
            for {set k $t} {$k < $t + $width} {incr k} {
                if {$k < [llength $ends] && [lindex $ends $k] + 100 >= $start} { set free 0; break }
            }
            if {$free} break
        }
        for {set k $t} {$k < $t + $width} {incr k} {
            while {[llength $ends] <= $k} { lappend ends -1000000 }
            lset ends $k $end
        }
        dict set track $net [expr {$t + $width / 2}]
    }
    return [list [llength $ends] $track]
}

proc channel_spans {terminals direction} {
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y dir
        if {$dir ne $direction} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x - 80)}] [expr {max($b, $x + 80)}]]
        } else {
            dict set spans $net [list [expr {$x - 80}] [expr {$x + 80}]]
        }
    }
    return $spans
}

proc build {rows} {
    global core_ports
    set ports [lmap port $core_ports {string tolower $port}]

    # rows drawn in their own cells
    set drawn_rows {}
    set index 0
    foreach items $rows {
        lassign [draw_row $index $items] bbox terminals
        lappend drawn_rows [list row$index $bbox $terminals]
        puts "row$index: [expr {[lindex $bbox 2] / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"
        incr index
    }

    # nets on more than one channel, and ports, get a metal4 spine; each spine stands just right of
    # its own net's terminals, so that tracks stay short, and a quiet net keeps 2 um from the rest
    set channels [dict create]
    set reach [dict create]
    foreach row $drawn_rows {
        foreach terminal [lindex $row 2] {
            lassign $terminal net tx ty direction
            dict set channels $net "[lindex $row 0]/$direction" 1
            if {![dict exists $reach $net] || [dict get $reach $net] < $tx} { dict set reach $net $tx }
        }
    }
    set spines [dict create]
    set spined {}
    foreach net [dict keys $channels] {
        if {[dict size [dict get $channels $net]] > 1 || $net in $ports} { lappend spined $net }
    }
    # a quiet spine has a VSS shield on either side; no spine meets a MIM unit's via stack
    set taken {}
    set shields {}
    foreach net [lsort -command {apply {{a b} {upvar 1 reach r; expr {[dict get $r $a] - [dict get $r $b]}}}} $spined] {
        set quiet [expr {$net in $::quiet}]
        set sx [expr {[dict get $reach $net] + 300}]
        while 1 {
            set moved 0
            foreach {t tquiet} $taken {
                set gap [expr {$quiet || $tquiet ? 400 : 140}]
                if {$sx < $t + $gap} { set sx [expr {$t + $gap}]; set moved 1 }
            }
            foreach stack $::stacks {
                set reach_out [expr {$quiet ? 360 : 220}]
                if {abs($sx - $stack) < $reach_out} { set sx [expr {$stack + $reach_out}]; set moved 1 }
            }
            if {!$moved} break
        }
        lappend taken $sx $quiet
        dict set spines $net $sx
        if {$quiet} { lappend shields [list [expr {$sx - 140}] $net] [list [expr {$sx + 140}] $net] }
    }
    set grounds [lmap shield $shields {lindex $shield 0}]
    foreach port $ports {
        if {![dict exists $spines $port]} { error "port $port has no terminal" }
    }

    # tracks, then the rows stacked with their channels
    set y 0
    set placed {}

    foreach row $drawn_rows {
        lassign $row cell bbox terminals
        foreach direction {down up} {
            set spans [channel_spans $terminals $direction]
            foreach net [dict keys $spans] {
                if {[dict exists $spines $net]} {
                    dict set spans $net [list [lindex [dict get $spans $net] 0] [expr {[dict get $spines $net] + 80}]]
                }
                if {$net eq "vss" && [llength $grounds]} {
                    lassign [dict get $spans $net] a b
                    dict set spans $net [list [expr {min($a, [tcl::mathfunc::min {*}$grounds] - 80)}] \
                        [expr {max($b, [tcl::mathfunc::max {*}$grounds] + 80)}]]
                }
            }
            set tracks($cell/$direction) [assign_tracks $spans]
            set spans_of($cell/$direction) $spans
        }
        set below [expr {300 + [lindex $tracks($cell/down) 0] * 100}]
        set base [expr {$y + $below - [lindex $bbox 1]}]
        box values [expr {[lindex $bbox 0]}] [expr {$base + [lindex $bbox 1]}] [expr {[lindex $bbox 0]}] [expr {$base + [lindex $bbox 1]}]
        getcell $cell
        set y [expr {$base + [lindex $bbox 3] + 300 + [lindex $tracks($cell/up) 0] * 100}]
        lappend placed [list $cell $base $bbox $terminals]
    }

    # drops, tracks and vias
    set spine_span [dict create]
    set ground_tracks {}
    foreach row $placed {
        lassign $row cell base bbox terminals
        foreach direction {down up} {
            lassign $tracks($cell/$direction) count track
            foreach net [dict keys $track] {
                set t [dict get $track $net]
                if {$direction eq "down"} {
                    set ty [expr {$base + [lindex $bbox 1] - 200 - $t * 100}]
                } else {
                    set ty [expr {$base + [lindex $bbox 3] + 200 + $t * 100}]
                }
                lassign [dict get $spans_of($cell/$direction) $net] x1 x2
                rect metal3 [expr {$x1 + 20}] [expr {$ty - 20}] [expr {$x2 - 20}] [expr {$ty + 20}]
                if {[dict exists $spines $net]} {
                    set sx [dict get $spines $net]
                    rect via3 [expr {$sx - 20}] [expr {$ty - 20}] [expr {$sx + 20}] [expr {$ty + 20}]
                    if {[dict exists $spine_span $net]} {
                        lassign [dict get $spine_span $net] a b
                        dict set spine_span $net [list [expr {min($a, $ty)}] [expr {max($b, $ty)}]]
                    } else {
                        dict set spine_span $net [list $ty $ty]
                    }
                }
                set level($net) $ty
                if {$net eq "vss"} { lappend ground_tracks $ty }
            }
            foreach terminal $terminals {
                lassign $terminal net x ty0 dir
                if {$dir ne $direction} continue
                set ty $level($net)
                set y0 [expr {$base + $ty0}]
                if {$direction eq "down"} {
                    rect metal2 [expr {$x - 20}] [expr {$ty - 80}] [expr {$x + 20}] $y0
                } else {
                    rect metal2 [expr {$x - 20}] $y0 [expr {$x + 20}] [expr {$ty + 80}]
                }
                rect via2 [expr {$x - 20}] [expr {$ty - 20}] [expr {$x + 20}] [expr {$ty + 20}]
            }
            array unset level
        }
    }

    # spines, each port labelled at its spine's upper end
    foreach net [dict keys $spines] {
        set sx [dict get $spines $net]
        lassign [dict get $spine_span $net] a b
        rect metal4 [expr {$sx - 20}] [expr {$a - 80}] [expr {$sx + 20}] [expr {$b + 80}]
    }
    foreach shield $shields {
        lassign $shield sx net
        lassign [dict get $spine_span $net] a b
        set a [expr {$a - 400}]
        set b [expr {$b + 400}]
        set joined 0
        foreach ty $ground_tracks {
            if {$ty >= $a && $ty <= $b} {
                rect via3 [expr {$sx - 20}] [expr {$ty - 20}] [expr {$sx + 20}] [expr {$ty + 20}]
                set a [expr {min($a, $ty - 80)}]
                set b [expr {max($b, $ty + 80)}]
                set joined 1
            }
        }
        if {$joined} { rect metal4 [expr {$sx - 20}] $a [expr {$sx + 20}] $b }
    }
    foreach port $::core_ports {
        set net [string tolower $port]
        set sx [dict get $spines $net]
        set b [lindex [dict get $spine_span $net] 1]
        box values [expr {$sx - 20}] [expr {$b - 20}] [expr {$sx + 20}] [expr {$b + 20}]
        label $port c metal4
        port make
    }
}

# the trimmed string in the order its current flows, from VR to VSS
proc chain {start} {
    set order {}
    set net $start
    set used [dict create]
    while 1 {
        set next ""
        dict for {key device} $::devices {
            lassign $device model nets
            if {$model ni {rppd rsil} || [dict exists $used $key] || ![string match xrtrim.* $key]} continue
            if {[lindex $nets 0] eq $net} { set next $key; set net [lindex $nets 1]; break }
            if {[lindex $nets 1] eq $net} { set next $key; set net [lindex $nets 0]; break }
        }
        if {$next eq ""} { return $order }
        dict set used $next 1
        lappend order $next
    }
}

proc segments {key count} {
    set items {}
    for {set i 1} {$i <= $count} {incr i} { lappend items [list segment $key $i $count] }
    return $items
}

proc keys {prefix names} { return [lmap name $names {string cat $prefix $name}] }

# placement
# nets kept apart from the rest: bank plates, sense nodes and the integrator's analog nodes
set quiet {xcapbank/platea xcapbank/plateb sna snb ich tap vth xinteg/sum it1 it2 it3 it4
    xinteg/gatea1 xinteg/gatea2 xinteg/tapa xinteg/draina1 xinteg/draina2 xinteg/foota1 xinteg/foota2
    xinteg/mirrora xinteg/degena xinteg/gateb1 xinteg/gateb2 xinteg/tapb xinteg/drainb1 xinteg/drainb2
    xinteg/footb1 xinteg/footb2 xinteg/mirrorb xinteg/degenb}
set unit_slot [um 20.4]
set stacks {}
set plate_down {xcapbank.xca0 xcapbank.xcb0}
# fingers of at most 12 um, so that every part of a channel stays within 20 um of its row's ties
set fingers [dict create xinteg.xmcasck 4]
set dummies 0

set string {}
foreach key [chain vr] {
    switch -- $key {
        xrtrim.xrtop_1 { lappend string {*}[segments $key 8] }
        xrtrim.xrtop_2 { lappend string {*}[segments $key 12] }
        xrtrim.xrtc { lappend string {gap 1.2} $key {gap 1.2} }
        default { lappend string $key }
    }
}

proc quad_row {order} {
    set items {}
    foreach {key half well} $order {
        lappend items [list well $well [list ntap $well] [list part xinteg.$key $half 2]]
    }
    return $items
}

# bottom row first; the two high-range units sit in the row nearest their switches
set pattern {
    {B a b A}
    {A B A B}
    {B A B A}
    {A B A B}
}
set next(A) 1
set next(B) 1
set array_rows [list [lrepeat 6 {dummyc 18.2}]]
foreach line $pattern {
    set items [list {dummyc 18.2}]
    foreach unit $line {
        switch -- $unit {
            a { lappend items xcapbank.xca0 }
            b { lappend items xcapbank.xcb0 }
            default {
                lappend items xcapbank.xc[string tolower $unit]$next($unit)
                incr next($unit)
            }
        }
    }
    lappend items {dummyc 18.2}
    lappend array_rows $items
}
lappend array_rows [lrepeat 6 {dummyc 18.2}]

set half [expr {[llength $string] / 2}]
set rtrim_n [list ptap xinteg.xmreadyn ptap xrtrim.xmshort6 ptap xrtrim.xmshort5 xrtrim.xmshort4 ptap xrtrim.xmshort3 xrtrim.xmshort2 ptap \
    xrtrim.xmshort1 ptap xrtrim.xmshort0 ptap {*}[keys xrtrim.xminvertn {0 1 2 3 4 5 6}] ptap]
set pmos [list [list well vdd {ntap vdd} {*}[keys xrtrim.xminvertp {0 1 2 3 4 5 6}] \
    {*}[keys xcapbank. {xmip1 xmip2 xmip3 xmip4 xmip5 xmfp}] {ntap vdd} \
    {*}[keys xinteg. {xmload xmcascp xmclampbias xmreadyp xmenp xmr1 xmr2 xmr5 xms1 xms2 xmpresetp}] {ntap vdd}]]
set integ_n [list ptap xinteg.xmna1 xinteg.xmna2 xinteg.xmnb2 xinteg.xmnb1 ptap \
    xinteg.xmka1 xinteg.xmka2 xinteg.xmkb2 xinteg.xmkb1 ptap \
    xinteg.xmgain xinteg.xmlimit ptap xinteg.xmcasck xinteg.xmcascn ptap]
set degeneration [list {dummyr 0.5 59} {*}[segments xinteg.xrda1 12] {*}[segments xinteg.xrda2 12] \
    {*}[segments xinteg.xrdb1 12] {*}[segments xinteg.xrdb2 12] {dummyr 0.5 59}]
set switches [list ptap {*}[keys xinteg.xmca {1 2 3 4 5 6 7 8}] ptap {*}[keys xinteg.xmcb {1 2 3 4 5 6 7 8}] ptap \
    {*}[keys xinteg. {xmta1 xmta2 xmtb1 xmtb2 xmrange xmhold}] ptap xinteg.xmclamp xinteg.xmclampdiode ptap \
    {*}[keys xinteg. {xmr3 xmr4 xmr6 xmenn xms3 xms4 xmpresetn xmbalance}] ptap]
set bank_n [list ptap xcapbank.xmfn ptap xcapbank.xmra xcapbank.xmrb ptap \
    {*}[keys xcapbank. {xmdsta xmsta xmstd xmstb xmdstb}] ptap \
    {*}[keys xcapbank. {xmdsna xmsna xmsnb xmdsnb xmpla xmplb}] ptap \
    {*}[keys xcapbank. {xmrsa xmdrsa xmdrsb xmrsb xmin1 xmin2 xmin3 xmin4 xmin5}] ptap]

# bottom to top: the string and its switches, the integrator, then the banks' switches under the array
set rows [list $rtrim_n \
    [list {dummyr 0.5 1.29} {*}[lrange $string 0 [expr {$half - 1}]] {dummyr 0.5 1.29}] \
    [list {dummyr 0.5 1.29} {*}[lrange $string $half end] {dummyr 0.5 1.29}] \
    [list xrtrim.xctap xinteg.xcint xinteg.xcintlow1 xinteg.xcintlow2] \
    $pmos $degeneration $integ_n \
    [quad_row {xmpa1 1 it1 xmpa2 1 it2 xmpb1 1 it3 xmpb2 1 it4}] \
    [quad_row {xmpa2 2 it2 xmpa1 2 it1 xmpb2 2 it4 xmpb1 2 it3}] \
    $switches $bank_n {*}$array_rows]

build $rows

# every device of the schematic drawn once, its parts and segments aside
foreach key [dict keys $devices] {
    if {![dict exists $drawn $key]} { error "$key is not drawn" }
}

select top cell
writeall force
gds write core.gds
puts "core: [llength [dict keys $devices]] devices, [box values] (5 nm units)"
quit -noprompt
