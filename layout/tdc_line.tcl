# tdc_line: one tdc_stage drawn from kit devices, tiled 33 times between the row ends

# device sizes (um), W as in the schematic, for all fingers together
set inv_wp 3.2
set switch_w 2.0
set switch_nf 1
set inv_l 0.13
set starve_w 4.0
set starve2_w 4.15
set starve_l 1.0
set starve_nf 1
set nand_wp 0.6
set nand_wn 0.8
set out_wp 0.5
set out_wn 0.3
set tap_wp 0.5
set tap_wn 0.3
set gate_l 0.13

# row
set stages 32
set strobe_buffers 4
set mid_stage 21

# size overrides, as "name value ..." in the environment
if {[info exists env(TDC_LAYOUT_SIZES)]} {
    foreach {name value} $env(TDC_LAYOUT_SIZES) { set $name $value }
}

# drawing rules (um)
set rail_w 0.6
set track_w 0.3
set track_pitch 0.6
set column_gap 0.46
set strip_offset 0.19
set jog_offset 0.52
set chain_layer metal3

cellname rename (UNNAMED) tdc_line
load tdc_line
units microns
snap internal
drc off

# kit standard cells, read as they are in the kit's GDS
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load tdc_line

# kit devices, one cell per size
array set device_cells {}
proc device {kind w l nf} {
    global device_cells
    set key "$kind/$w/$l/$nf"
    if {![info exists device_cells($key)]} {
        if {$kind eq "n"} {
            set device_cells($key) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf $nf m 1 \
                guard 0 doports 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        } else {
            set device_cells($key) [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf $nf m 1 \
                guard 0 doports 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
        }
    }
    return $device_cells($key)
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Strip centres of a device whose gate centre is at 0, left to right. With nf fingers
# the strips alternate drain, source, drain ... from the left.
proc strips {l nf} {
    global strip_offset
    set pitch [expr {$l + 2 * $strip_offset}]
    set first [expr {-$nf * $pitch / 2.0}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} { lappend result [expr {$first + $i * $pitch}] }
    return $result
}

proc gates {l nf} {
    global strip_offset
    set pitch [expr {$l + 2 * $strip_offset}]
    set first [expr {-($nf - 1) * $pitch / 2.0}]
    set result {}
    for {set i 0} {$i < $nf} {incr i} { lappend result [expr {$first + $i * $pitch}] }
    return $result
}

# Half widths of a column left and right of its centre, jog side to the right unless told.
proc column_extent {devices {jog right}} {
    global strip_offset jog_offset
    set half 0
    foreach device $devices {
        if {$device eq ""} continue
        lassign $device w l nf
        set s [lindex [strips $l $nf] end]
        if {$s > $half} { set half $s }
    }
    set extent [list [expr {$half + 0.1}] [expr {$half + $jog_offset + 0.1}]]
    return [expr {$jog eq "left" ? [lreverse $extent] : $extent}]
}

# A column is a PMOS over an NMOS (either may be absent) sharing the gate net. Each device
# is {w l nf flip drain source}, flipped with the drain on the right. The gate jogs to the
# side given, away from the drain. Every terminal on a track gets a Metal2 vertical,
# collected in ::verticals.
proc column {x pmos nmos gate {jog right}} {
    global geometry verticals
    set ynt $geometry(n_top)
    set ypb $geometry(p_bottom)
    set half [expr {[lindex [column_extent [list $pmos $nmos]] 0] - 0.1}]
    set side [expr {$jog eq "left" ? -1 : 1}]
    set xgate [expr {$x + $side * ($half + $::jog_offset)}]
    array set strip_net {}
    set gate_via {}

    foreach kind {p n} device [list $pmos $nmos] {
        if {$device eq ""} continue
        lassign $device w l nf flip drain source
        set cell [device $kind $w $l $nf]
        if {$kind eq "n"} {
            set y0 [expr {$ynt - $w / 2.0 + 0.095}]
            set top [expr {$ynt - 0.07}]
            set bottom [expr {$ynt - $w + 0.07}]
            set pad [expr {$ynt + 0.22}]
            set via_y [expr {$top - 0.11}]
        } else {
            set y0 [expr {$ypb + $w / 2.0 - 0.095}]
            set top [expr {$ypb + $w - 0.07}]
            set bottom [expr {$ypb + 0.07}]
            set pad [expr {$ypb - 0.22}]
            set via_y [expr {$bottom + 0.11}]
        }
        box $x $y0 $x $y0
        if {$flip} { getcell $cell h child 0 0 } else { getcell $cell 0 child 0 0 }

        # strips: drain first from the drawn left unless flipped
        set positions [strips $l $nf]
        set i 0
        foreach offset $positions {
            set sx [expr {$x + $offset}]
            set is_drain [expr {($i % 2 == 0) ^ ($flip ? 1 : 0)}]
            set net [expr {$is_drain ? $drain : $source}]
            incr i
            if {$net eq "vdd" && $kind eq "p"} {
                rect metal1 [expr {$sx - 0.13}] $top [expr {$sx + 0.13}] $geometry(vdd_rail)
            } elseif {$net eq "vss" && $kind eq "n"} {
                rect metal1 [expr {$sx - 0.13}] $bottom [expr {$sx + 0.13}] $geometry(vss_rail)
            } elseif {$net eq "vdd" || $net eq "vss"} {
                error "supply $net on the wrong device kind at $sx"
            } elseif {[string index $net 0] eq "~"} {
                lappend ::links($net) [list $sx $bottom $top]
            } else {
                via1 $sx $via_y
                # pad along the strip, for Metal1 area on the narrow devices
                set reach [expr {$kind eq "n" ? -0.36 : 0.36}]
                set edge [expr {$kind eq "n" ? $top : $bottom}]
                rect metal1 [expr {$sx - 0.15}] $edge [expr {$sx + 0.15}] [expr {$edge + $reach}]
                set key [format %.3f $sx]
                if {[info exists strip_net($key)]} {
                    lassign $strip_net($key) other_net other_y
                    if {$other_net ne $net} { error "$net and $other_net share x $sx" }
                    lappend verticals [list $net $sx $other_y $via_y]
                    unset strip_net($key)
                } else {
                    set strip_net($key) [list $net $via_y $kind]
                }
            }
        }

        # gate pads joined and jogged past the last strip
        set gate_xs [gates $l $nf]
        set first [expr {$x + [lindex $gate_xs [expr {$jog eq "left" ? "end" : 0}]]}]
        rect metal1 $first [expr {$pad - 0.08}] $xgate [expr {$pad + 0.08}]
        via1 $xgate $pad
        lappend gate_via $pad
    }

    foreach key [array names strip_net] {
        lassign $strip_net($key) net y kind
        lappend verticals [list $net $key $y [expr {$kind eq "n" ? "up" : "down"}]]
    }
    if {[llength $gate_via] == 2} {
        lappend verticals [list $gate $xgate {*}$gate_via]
    } elseif {$gate eq "vdd"} {
        rect metal2 [expr {$xgate - 0.1}] [lindex $gate_via 0] [expr {$xgate + 0.1}] [expr {$geometry(vdd_rail) + 0.15}]
        via1 $xgate $geometry(vdd_rail)
    } else {
        lappend verticals [list $gate $xgate [lindex $gate_via 0] [expr {$nmos ne "" ? "up" : "down"}]]
    }
}

# Buffer columns. The first inverter and its starver go at the left of the half, the
# starver and the second inverter at the right, so that the chain node from one half's
# second inverter to the next half's first inverter crosses only the NAND pairs and the tap. The
# inverters' PMOS take the switches' finger count, so that their strips line up.
proc buffer_columns {which in out prefix switch_gate} {
    global inv_wp switch_w switch_nf inv_l starve_w starve2_w starve_l starve_nf
    # with an odd finger count the switch source is its last strip, beside the starver's drain
    set link [expr {$switch_nf % 2 ? "~" : ""}]
    set mid ${prefix}mid
    set s1 $link${prefix}s1
    set s2 $link${prefix}s2
    set wp [expr {$inv_wp / $switch_nf}]
    set wn [expr {$switch_w / $switch_nf}]
    set ws [expr {$starve_w / $starve_nf}]
    set ws2 [expr {$starve2_w / $starve_nf}]
    if {$which eq "first"} {
        return [list \
            [list [list $wp $inv_l $switch_nf 0 $mid vdd] [list $wn $inv_l $switch_nf 0 $mid $s1] $in] \
            [list "" [list $ws $starve_l $starve_nf 0 $s1 vss] $switch_gate]]
    }
    # second half flipped, drain on the right towards the chain
    return [list \
        [list "" [list $ws2 $starve_l $starve_nf 1 $s2 vss] $switch_gate left] \
        [list [list $wp $inv_l $switch_nf 1 $out vdd] [list $wn $inv_l $switch_nf 1 $out $s2] $mid left]]
}

proc place_columns {x list} {
    global column_gap
    foreach spec $list {
        lassign $spec pmos nmos gate jog
        if {$jog eq ""} { set jog right }
        lassign [column_extent [list $pmos $nmos] $jog] left right
        set centre [expr {$x + $left}]
        lappend ::centres $centre
        column $centre $pmos $nmos $gate $jog
        set x [expr {$centre + $right + $column_gap}]
    }
    return $x
}

proc buffer {x in out prefix switch_gate} {
    set x [place_columns $x [buffer_columns first $in $out $prefix $switch_gate]]
    return [place_columns $x [buffer_columns second $in $out $prefix $switch_gate]]
}

proc inverter {x in out} {
    global tap_wp tap_wn gate_l column_gap
    set pmos [list $tap_wp $gate_l 1 0 $out vdd]
    set nmos [list $tap_wn $gate_l 1 0 $out vss]
    lassign [column_extent [list $pmos $nmos]] left right
    set centre [expr {$x + $left}]
    column $centre $pmos $nmos $in
    return [expr {$centre + $right + $column_gap}]
}

# Arbiter half: the output inverter, and the input and feedback pairs. The stop half of
# the stage is drawn the same way and placed upside down above the start half, so the two
# NAND halves are mirror images about the stage's centre line (the shared vdd rail).
proc arbiter_output {x output q} {
    global out_wp out_wn gate_l
    return [place_columns $x [list [list [list $out_wp $gate_l 1 0 $q vdd] [list $out_wn $gate_l 1 0 $q vss] $output]]]
}

proc arbiter_inputs {x input feedback output m} {
    global nand_wp nand_wn gate_l
    return [place_columns $x [list \
        [list [list $nand_wp $gate_l 1 0 $output vdd] [list $nand_wn $gate_l 1 1 ~$m vss] $input left] \
        [list [list $nand_wp $gate_l 1 0 $output vdd] [list $nand_wn $gate_l 1 1 $output ~$m] $feedback]]]
}

# Jumper: a Metal2 slot from a track over the P row to the cell's top edge, where the
# upside-down half continues it. The vss jumper joins the two halves' vss rails.
proc jumper {x net} {
    global geometry column_gap
    set centre [expr {$x + 0.1}]
    if {$net eq "vss"} {
        via1 $centre $geometry(vss_rail)
        rect metal2 [expr {$centre - 0.1}] [expr {$geometry(vss_rail) - 0.15}] \
            [expr {$centre + 0.1}] [expr {$geometry(vdd_rail) + 0.15}]
    } else {
        lappend ::verticals [list $net $centre $geometry(vdd_rail) down]
    }
    return [expr {$centre + 0.1 + $column_gap}]
}

# Drop: a Metal2 slot from a track over the N row to the cell's outer edge, where
# a strobe delay can pick the net up. Every stop half has one, used or not.
proc drop {x net} {
    global column_gap
    set centre [expr {$x + 0.1}]
    set ::drop_x($net) $centre
    if {$net ne ""} { lappend ::verticals [list $net $centre 0.15 up] }
    return [expr {$centre + 0.1 + $column_gap / 2}]
}

# Rails, taps and wells across the cell's width.
proc rails {width} {
    global geometry rail_w
    set tap_end [expr {[info exists geometry(tap_end)] ? $geometry(tap_end) : $width}]
    set vss $geometry(vss_rail)
    set vdd $geometry(vdd_rail)
    rect metal1 0 [expr {$vss - $rail_w / 2}] $width [expr {$vss + $rail_w / 2}]
    rect metal1 0 [expr {$vdd - $rail_w / 2}] $width [expr {$vdd + $rail_w / 2}]
    rect psd 0 [expr {$vss - 0.2}] $tap_end [expr {$vss + 0.2}]
    rect psc 0.3 [expr {$vss - 0.13}] [expr {$tap_end - 0.3}] [expr {$vss + 0.13}]
    rect nwell -0.3 $geometry(well_bottom) [expr {$width + 0.3}] $geometry(well_top)
    rect nsd 0 [expr {$vdd - 0.2}] $width [expr {$vdd + 0.2}]
    rect nsc 0.3 [expr {$vdd - 0.13}] [expr {$width - 0.3}] [expr {$vdd + 0.13}]
}

# Links: a net named ~NAME joins two neighbouring NMOS strips with a Metal1 bar low across
# them, and takes no vertical or track (the stacked pull-down's middle node).
proc links {} {
    foreach net [array names ::links] {
        set xs {}
        set low -1e9
        set high 1e9
        foreach strip $::links($net) {
            lassign $strip x bottom top
            lappend xs $x
            set low [expr {max($low, $bottom)}]
            set high [expr {min($high, $top)}]
        }
        if {[llength $xs] != 2 || $high - $low < 0.16} { error "link $net cannot be drawn" }
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $low [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$low + 0.16}]
    }
    array unset ::links
}

# Tracks. The channel between the N and P rows holds only the buffers' own nodes: the chain
# on a fixed track and the inner nodes (*mid) beside it, so that each of their terminals
# reaches its track by a short Metal2 step across the channel. The arbiter's nodes run on
# Metal3 tracks over the P row, near the jumpers that join the two halves, and every other
# net over the N row, each counted from the row's inner edge outwards. Each fixed group is
# {layer net lo hi ...} and keeps its track in every cell so that the tiles join by abutment.
# Nets whose spans do not overlap share a track. Over the P row each half puts its NAND's
# output first and the feedback last, with the short arbiter output between them, so that the
# two latch nodes keep apart and the halves stay mirror images.
set upper_nets {na nb q qb}

proc track_y {kind index} {
    global geometry track_pitch
    switch $kind {
        inner { return [expr {$geometry(channel_bottom) + $index * $track_pitch}] }
        upper { return [expr {$geometry(p_bottom) + 0.75 + $index * $track_pitch}] }
        default { return [expr {$geometry(n_top) - 0.75 - $index * $track_pitch}] }
    }
}

proc pack {nets first} {
    set occupied {}
    set result {}
    foreach item [lsort -real -index 1 $nets] {
        lassign $item net lo hi
        set t 0
        while {$t < [llength $occupied] && [lindex $occupied $t] > $lo - 0.55} { incr t }
        if {$t == [llength $occupied]} { lappend occupied $hi } else { lset occupied $t $hi }
        lappend result $net [expr {$first + $t}]
    }
    return [list $result [expr {$first + [llength $occupied]}]]
}

proc channel {width inner_fixed outer_fixed} {
    global verticals geometry track_w tracks
    array set span {}
    foreach v $verticals {
        set net [lindex $v 0]
        set x [lindex $v 1]
        if {![info exists span($net)]} { set span($net) [list $x $x] }
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    # a lone via still gets a track long enough for the Metal3 area rule
    foreach net [array names span] {
        lassign $span($net) lo hi
        if {$hi - $lo < 0.2} { set span($net) [list [expr {$lo - 0.1}] [expr {$hi + 0.1}]] }
    }
    array set tracks {}
    array set kind {}
    array set layer {}
    foreach which {inner outer} fixed [list $inner_fixed $outer_fixed] {
        set index 0
        foreach group $fixed {
            set nets [lassign $group track_layer]
            foreach {net lo hi} $nets {
                if {$lo eq "*"} { set lo [lindex $span($net) 0] }
                if {$hi eq "*"} { set hi [lindex $span($net) 1] }
                set span($net) [list $lo $hi]
                set layer($net) $track_layer
                set tracks($net) $index
                set kind($net) $which
            }
            incr index
        }
        set count($which) $index
    }
    set count(upper) 0
    foreach which {inner outer upper} { set free($which) {} }
    foreach net [array names span] {
        if {![info exists kind($net)]} {
            if {[string match *mid $net]} {
                set kind($net) inner
            } elseif {$net in $::upper_nets} {
                set kind($net) upper
            } else {
                set kind($net) outer
            }
            set layer($net) metal3
            lappend free($kind($net)) [list $net {*}$span($net)]
        }
    }
    foreach which {inner outer} {
        lassign [pack $free($which) $count($which)] assigned count($which)
        foreach {net index} $assigned { set tracks($net) $index }
    }
    foreach item $free(upper) {
        set net [lindex $item 0]
        set tracks($net) $::upper_track_of($net)
        set count(upper) [expr {max($count(upper), $tracks($net) + 1)}]
    }

    foreach net [array names span] {
        lassign $span($net) lo hi
        set y [track_y $kind($net) $tracks($net)]
        set x1 [expr {$lo == 0 ? 0 : $lo - 0.15}]
        set x2 [expr {$hi == $width ? $width : $hi + 0.15}]
        rect $layer($net) $x1 [expr {$y - $track_w / 2}] $x2 [expr {$y + $track_w / 2}]
        set geometry(track,$net) [list $y $lo $hi $layer($net)]
    }
    foreach v $verticals {
        lassign $v net x y1 y2
        set y [track_y $kind($net) $tracks($net)]
        if {$y2 eq "up" || $y2 eq "down"} { set y2 $y }
        set lo [expr {min($y1, $y2, $y) - 0.15}]
        set hi [expr {max($y1, $y2, $y) + 0.15}]
        # Metal2 area rule on short verticals
        if {$hi - $lo < 0.75} {
            set extra [expr {ceil((0.75 - ($hi - $lo)) / 0.01) * 0.005}]
            set lo [expr {$lo - $extra}]
            set hi [expr {$hi + $extra}]
        }
        rect metal2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
        via2 $x $y
        if {$layer($net) in {metal4 metal5}} { via3 $x $y }
        if {$layer($net) eq "metal5"} { via4 $x $y }
    }
    return [list $count(inner) $count(outer) $count(upper)]
}

# Vertical plan. The channel height depends on the inner track count, so each cell is drawn
# twice: once to count its tracks, then for real.
proc plan {tracks} {
    global geometry rail_w track_pitch
    global switch_w switch_nf inv_wp starve_w starve2_w starve_nf nand_wn nand_wp out_wn out_wp tap_wn tap_wp
    set wn [expr {max($switch_w / $switch_nf, $starve_w / $starve_nf, $starve2_w / $starve_nf, $nand_wn, $out_wn, $tap_wn)}]
    set wp [expr {max($inv_wp / $switch_nf, $nand_wp, $out_wp, $tap_wp)}]
    # each row is at least as tall as the tracks over it
    set wn [expr {max($wn, 0.6 + ($::outer_tracks - 1) * $track_pitch)}]
    set wp [expr {max($wp, 0.6 + ($::upper_tracks - 1) * $track_pitch)}]
    set geometry(upper_room) [expr {int(floor(($wp - 0.6) / $track_pitch + 1e-6)) + 1}]
    set geometry(vss_rail) [expr {$rail_w / 2}]
    set geometry(n_top) [expr {$rail_w + 0.35 + $wn}]
    set geometry(outer_room) [expr {int(floor(($wn - 0.6) / $track_pitch + 1e-6)) + 1}]
    set geometry(channel_bottom) [expr {$geometry(n_top) + 0.4}]
    set channel_top [expr {$geometry(channel_bottom) + (max($tracks, 1) - 1) * $track_pitch}]
    set geometry(p_bottom) [expr {$channel_top + 0.4}]
    set geometry(well_bottom) [expr {$geometry(p_bottom) - 0.6}]
    set geometry(vdd_rail) [expr {$geometry(p_bottom) + $wp + 0.35 + $rail_w / 2}]
    set geometry(well_top) [expr {$geometry(vdd_rail) + $rail_w / 2 + 0.3}]
    set geometry(height) [expr {$geometry(vdd_rail) + $rail_w / 2}]
}

# One row cell from a drawing procedure, at least min_width wide. Returns its width and the
# tracks that it needs.
proc draw_cell {name body fixed tracks {min_width 0}} {
    global verticals geometry
    load $name
    plan $tracks
    set verticals {}
    catch {unset geometry(tap_end)}
    array unset ::links
    set width [expr {max([uplevel #0 $body], $min_width)}]
    links
    set chain_layer $::chain_layer
    lassign [subst $fixed] inner outer
    lassign [channel $width $inner $outer] used outer_used upper_used
    if {$::outer_tracks > 0 && $outer_used > $geometry(outer_room)} {
        error "$name needs $outer_used tracks over its N row"
    }
    if {$::outer_tracks > 0 && $upper_used > $geometry(upper_room)} {
        error "$name needs $upper_used tracks over its P row"
    }
    rails $width
    return [list $width $used $outer_used $upper_used]
}

proc cell_port {name layer x y index use} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
    port use $use
}

# Half order: first inverter and starver, arbiter output and jumpers, starver and second
# inverter, arbiter inputs, tap. The start half has the tap's wiring without the tap.
proc half_body {in out prefix switch_gate input feedback output m q tap} {
    global column_gap tap_wp tap_wn gate_l
    set x [expr {$column_gap / 2}]
    array unset ::upper_track_of
    array set ::upper_track_of [list $output 0 $q 1 $feedback 2]
    set ::centres {}
    set x [place_columns $x [buffer_columns first $in $out $prefix $switch_gate]]
    set ::starver_centre [lindex $::centres 1]
    set x [arbiter_output $x $output $q]
    # the vss jumper shields the two latch nodes from each other
    foreach net {na vss nb} { set x [jumper $x $net] }
    set x [place_columns $x [buffer_columns second $in $out $prefix $switch_gate]]
    set x [arbiter_inputs $x $input $feedback $output $m]
    if {$tap} {
        set x [inverter $x $out tap]
        return [drop $x tap]
    }
    return [drop [tap_stand_in $x $out] ""]
}

# The tap's gate pads and vertical without the tap, so that the start chain carries the same
# wiring as the stop chain.
proc tap_stand_in {x net} {
    global tap_wp tap_wn gate_l column_gap geometry jog_offset
    lassign [column_extent [list [list $tap_wp $gate_l 1] [list $tap_wn $gate_l 1]]] left right
    set centre [expr {$x + $left}]
    set xgate [expr {$centre + $left - 0.1 + $jog_offset}]
    set pads [list [expr {$geometry(p_bottom) - 0.22}] [expr {$geometry(n_top) + 0.22}]]
    foreach pad $pads {
        rect metal1 $centre [expr {$pad - 0.08}] $xgate [expr {$pad + 0.08}]
        via1 $xgate $pad
    }
    lappend ::verticals [list $net $xgate {*}$pads]
    return [expr {$centre + $right + $column_gap}]
}

proc start_body {switch_gate} {
    return [half_body a_in a_out sa_ $switch_gate a_out nb na m1 q 0]
}

proc stop_body {} {
    return [half_body b_in b_out sb_ vdd b_out na nb m2 qb 1]
}

# row end: strobe buffers and the kit buffer on the start chain, nothing on the stop chain
proc tail_start_body {} {
    global column_gap strobe_buffers tail geometry
    set x [expr {$column_gap / 2}]
    set in a_in
    for {set i 1} {$i <= $strobe_buffers} {incr i} {
        set x [buffer $x $in st$i st${i}_ vdd]
        set in st$i
    }
    # the kit buffer's well needs room from the last N device
    set x [expr {$x + 0.5}]
    set tail(kit_x) $x
    lappend ::verticals [list $in [expr {$x + 1.95}] [expr {$geometry(vss_rail) + 1.68}] up]
    set geometry(tap_end) [expr {$x - 0.3}]
    set x [expr {$x + 2.4 + $column_gap}]
    return [jumper $x vss]
}

proc tail_stop_body {} {
    global column_gap
    return [jumper [expr {$column_gap / 2}] vss]
}

# Every row cell gets the same channel, so rails and tracks line up. The channel height
# depends on the track count, so each cell is first drawn in a scratch cell to count them
# and to find the widths that the two halves of a tile must share.
set start_fixed {{{$chain_layer a_in 0 * a_out * $width}} {{metal3 vbn 0 $width}}}
set stop_fixed {{{$chain_layer b_in 0 * b_out * $width}} {}}
set tail_start_fixed {{{$chain_layer a_in 0 *}} {{metal3 vbn 0 $width}}}
set tail_stop_fixed {{} {}}
set halves [list \
    tdc_start {start_body vbn} $start_fixed tdc_stage \
    tdc_start_in {start_body vdd} $start_fixed tdc_stage \
    tdc_stop stop_body $stop_fixed tdc_stage \
    tdc_tail_start tail_start_body $tail_start_fixed tdc_tail \
    tdc_tail_stop tail_stop_body $tail_stop_fixed tdc_tail]
set channel_tracks 0
set outer_tracks 0
set upper_tracks 0
set most_outer 0
set most_upper 0
foreach {name body fixed tile} $halves {
    lassign [draw_cell scratch $body $fixed 0] cell_width used outer_used upper_used
    set channel_tracks [expr {max($channel_tracks, $used)}]
    set most_outer [expr {max($most_outer, $outer_used)}]
    set most_upper [expr {max($most_upper, $upper_used)}]
    set tile_width($tile) [expr {max([info exists tile_width($tile)] ? $tile_width($tile) : 0, $cell_width)}]
    load tdc_line
    cellname delete scratch
}
set outer_tracks $most_outer
set upper_tracks $most_upper
foreach {name body fixed tile} $halves {
    lassign [draw_cell $name $body $fixed $channel_tracks $tile_width($tile)] cell_width used
    if {$cell_width != $tile_width($tile)} { error "$name is wider than its tile" }
    set cell_tracks($name) [array get geometry track,*]
    if {$name eq "tdc_stop"} {
        set stop_drop $drop_x(tap)
        set stop_starver $starver_centre
    }
    foreach key [array names geometry track,*] { unset geometry($key) }
}

# kit buffer on the tail, its rail taps are its own
load tdc_tail_start
set kit_x $tail(kit_x)
set kit_y $geometry(vss_rail)
box $kit_x $kit_y $kit_x $kit_y
getcell sg13g2_buf_2 0 child 0 0
identify xsb
via1 [expr {$kit_x + 1.95}] [expr {$kit_y + 1.68}]
rect metal1 $kit_x [expr {$kit_y + 3.7}] [expr {$kit_x + 2.4}] $geometry(vdd_rail)
# its well joined to the P row's, where the gap between them would be a notch
rect nwell [expr {$kit_x - 0.24}] [expr {$kit_y + 4.0}] [expr {$kit_x + 2.64}] $geometry(well_bottom)

# tiles: the stop half upside down on the start half, sharing the vdd rail
set mirror_y [expr {2 * $geometry(vdd_rail)}]
foreach {tile start stop} {tdc_stage tdc_start tdc_stop tdc_stage_in tdc_start_in tdc_stop \
        tdc_tail tdc_tail_start tdc_tail_stop} {
    load $tile
    box 0 0 0 0
    getcell $start 0 child 0 0
    identify xstart
    box 0 $mirror_y 0 $mirror_y
    getcell $stop v child 0 0
    identify xstop
}
set width(tdc_stage) $tile_width(tdc_stage)
set width(tdc_stage_in) $tile_width(tdc_stage)
set width(tdc_tail) $tile_width(tdc_tail)

# line: input dummy, measuring stages, output dummy, tail
load tdc_line
set x 0
box $x 0 $x 0
getcell tdc_stage_in 0 child 0 0
identify xd0
set x [expr {$x + $width(tdc_stage_in)}]
for {set k 1} {$k <= $stages + 1} {incr k} {
    set stage_x($k) $x
    box $x 0 $x 0
    getcell tdc_stage 0 child 0 0
    identify [expr {$k <= $stages ? "xs$k" : "xd[expr {$stages + 1}]"}]
    set x [expr {$x + $width(tdc_stage)}]
}
set tail_x $x
box $x 0 $x 0
getcell tdc_tail 0 child 0 0
identify xtail
set line_width [expr {$x + $width(tdc_tail)}]

# Stop-chain strobes: an inverter, a delay cell and a buffer from the kit above the stop half
# of the mid stage and the last stage, on a vss rail joined to the stage's, fed from the
# tap's drop. Their vdd comes down on Metal5 to the stage's centre rail over the next
# stage's first starver, where no Metal2 crosses the rail.
proc via1_narrow {x y} {
    rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc supply_stack {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    via2 $x $y
    via3 $x $y
    via4 $x $y
}

proc strobe_chain {stage name} {
    global stage_x width mirror_y geometry stop_drop stop_starver
    set drop [expr {$stage_x($stage) + $stop_drop}]
    set x0 [expr {$drop - 0.47}]
    # the kit cells' vss rail sits just above the stage's, so that their substrate taps
    # keep their spacing, and is joined to it in Metal1
    set y0 [expr {$mirror_y + 0.5}]
    rect metal1 $x0 [expr {$mirror_y - 0.3}] [expr {$x0 + 7.68}] $y0
    foreach cell {sg13g2_inv_1 sg13g2_dlygate4sd1_1 sg13g2_buf_2} offset {0 1.44 5.28} suffix {1 2 3} {
        box [expr {$x0 + $offset}] $y0 [expr {$x0 + $offset}] $y0
        getcell $cell 0 child 0 0
        identify x${name}$suffix
    }

    # tap drop to the inverter's input
    rect metal2 [expr {$drop - 0.1}] [expr {$mirror_y - 0.3}] [expr {$drop + 0.1}] [expr {$y0 + 1.835}]
    via1 $drop [expr {$y0 + 1.685}]

    # inverter to delay cell
    set xy [expr {$x0 + 0.97}]
    set xa [expr {$x0 + 1.98}]
    via1_narrow $xy [expr {$y0 + 2.4}]
    via1_narrow $xa [expr {$y0 + 1.685}]
    rect metal2 [expr {$xy - 0.1}] [expr {$y0 + 1.585}] [expr {$xy + 0.1}] [expr {$y0 + 2.55}]
    rect metal2 [expr {$xy - 0.1}] [expr {$y0 + 1.585}] [expr {$xa + 0.1}] [expr {$y0 + 1.785}]

    # delay cell to buffer
    set xx [expr {$x0 + 4.795}]
    set xb [expr {$x0 + 7.23}]
    via1 $xx [expr {$y0 + 1.245}]
    via1 $xb [expr {$y0 + 1.68}]
    rect metal2 [expr {$xx - 0.1}] [expr {$y0 + 1.145}] [expr {$xb + 0.1}] [expr {$y0 + 1.345}]
    rect metal2 [expr {$xb - 0.1}] [expr {$y0 + 1.145}] [expr {$xb + 0.1}] [expr {$y0 + 1.83}]

    # vdd from the stage's centre rail
    set xs [expr {$stage_x([expr {$stage + 1}]) + $stop_starver}]
    if {$xs < $x0 + 0.3 || $xs > $x0 + 7.38} { error "vdd strap at $xs misses the strobe cells" }
    supply_stack $xs $geometry(vdd_rail)
    supply_stack $xs [expr {$y0 + 3.78}]
    rect metal5 [expr {$xs - 0.15}] $geometry(vdd_rail) [expr {$xs + 0.15}] [expr {$y0 + 3.78}]
    return [list [expr {$x0 + 5.28 + 1.1}] [expr {$y0 + 1.5}]]
}
set mid_strobe [strobe_chain $mid_stage sm]
set stop_strobe [strobe_chain $stages se]

# ports in the schematic's order, those of the stop half upside down
proc track_port {name half net x0 index} {
    global cell_tracks mirror_y
    array set track $cell_tracks($half)
    lassign $track(track,$net) y lo hi layer
    if {$half eq "tdc_stop"} { set y [expr {$mirror_y - $y}] }
    cell_port $name $layer [expr {$x0 + $lo}] $y $index signal
}
set index 1
track_port a_in tdc_start a_in 0 $index
track_port b_in tdc_stop b_in 0 [incr index]
for {set k 1} {$k <= $stages} {incr k} {
    track_port q[expr {$k - 1}] tdc_start q $stage_x($k) [incr index]
}
track_port qb_end tdc_stop qb $stage_x($stages) [incr index]
track_port qb_mid tdc_stop qb $stage_x($mid_stage) [incr index]
cell_port strobe metal1 [expr {$tail_x + $kit_x + 1.1}] [expr {$kit_y + 1.5}] [incr index] signal
cell_port strobe_stop metal1 {*}$stop_strobe [incr index] signal
cell_port strobe_mid metal1 {*}$mid_strobe [incr index] signal
track_port vbn tdc_start vbn 0 [incr index]
cell_port vdd metal1 0.3 $geometry(vdd_rail) [incr index] power
cell_port vss metal1 0.3 $geometry(vss_rail) [incr index] ground

puts [format "tdc_line: %.2f x %.2f um, stage %.2f um wide, %d channel, %d N-row and %d P-row tracks" \
    $line_width $mirror_y $width(tdc_stage) $channel_tracks $outer_tracks $upper_tracks]
# only the kit cells placed here are written
foreach name [cellname list allcells] {
    if {[string match sg13g2_* $name] && $name ni {sg13g2_buf_2 sg13g2_inv_1 sg13g2_dlygate4sd1_1}} {
        cellname delete $name
    }
}
writeall force
quit -noprompt
