source [file join [file dirname [info script]] ring.tcl]

# Fixed seed, so that the generated cells keep their names from run to run
random seed 1

# SIZES
# Units per transconductor side (ff is the feedforward from X into vcpy),
# the integrating capacitors (um, square), the PMOS loads of each unit side
# and the device style. LPF_DEVICE=fingered swaps every ring for the kit's
# two-finger device of the same W and L.
array set units {gm1 4 gm2 3 gq 3 gm3 3 ff 2}
set cap_x 12.15
set cap_y 10.65
set loads 4
set style ring
if {[info exists ::env(LPF_DEVICE)]} {set style $::env(LPF_DEVICE)}

set pitch 2.4                   ;# device columns
set centre 6.3                  ;# |x| of the innermost unit columns, a dummy column inside them beside the cross-coupled pair
set pair 1.19                   ;# half the |x| of each cross-coupled side's drain
set row_pitch 2.6               ;# PMOS load rows
set nmos_above 3.6              ;# NMOS row above the last load row, clear of the NWell
set gap 2.0                     ;# half the space between the capacitors of a pair
set x_trunk 9.9                 ;# |x| of the X node's trunk
set y_trunk 19.5                ;# |x| of the Y node's trunk, outside the X capacitors
set vss_trunk 21.9
set out build/layout
file mkdir $out

proc via {layer x y} {rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc track {y x1 x2} {rect m3 [expr {min($x1, $x2)}] [expr {$y - 0.1}] [expr {max($x1, $x2)}] [expr {$y + 0.1}]}
proc stub {x y1 y2} {rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}
proc trunk {x y1 y2} {rect m4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}

proc place {cell x y mirror} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$mirror} {getcell $cell h child 0 0} else {getcell $cell child 0 0}
}

# Metal4 to TopMetal1 beside a capacitor, TopVia1 centred on (x, y)
proc stack_to_top {x y} {
    via via4 $x [expr {$y - 0.6}]
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.75}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# UNIT ORDER
# Columns of each half row from the centre outwards. Every kind's centroid
# lies within a third of a column of the middle column (7), and no two units
# of one kind stand side by side:
#   gm1  columns 1 5 9 14   centroid 7.25
#   gm2  columns 3 6 11     centroid 6.67
#   gq   columns 2 7 12     centroid 7
#   gm3  columns 0 8 13     centroid 7
#   ff   columns 4 10       centroid 7
set order {gm3 gm1 gq gm2 ff gm1 gm2 gq gm3 gm1 ff gm2 gq gm3 gm1}
set columns [llength $order]
foreach kind [array names units] {
    if {[llength [lsearch -all $order $kind]] != $units($kind)} {error "unit order holds the wrong number of $kind"}
}

# DEVICE CELLS
# Each cell has its drain on Metal2 at the origin, its gate on Metal2 at
# (-0.41, 0.41) and its source on Metal1 reaching down to y = -0.8.
foreach kind {nmos pmos} {
    load ${style}_$kind
    if {$style eq "ring"} {
        ring_device $kind
    } else {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$kind finger w 0.76 l 0.3 nf 2 conn_gates 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 botc 0 topc 1
        set device [instance list celldef finger]
        select cell finger
        delete
        place $device 0 -0.15 0
        rect m1 -0.515 0.265 -0.305 0.555
        via via1 -0.41 0.41
        rect m2 -0.51 0.26 -0.31 0.56
        via via1 0 -0.2
        rect m2 -0.1 -0.35 0.1 0.1
        rect m1 -0.81 -0.85 -0.55 -0.4
        rect m1 0.55 -0.85 0.81 -0.4
    }
}

load lpf_core

set row_y {}
for {set row 0} {$row < $loads} {incr row} {lappend row_y [expr {$row * $row_pitch}]}
lappend row_y [expr {($loads - 1) * $row_pitch + $nmos_above}]
set y_n [lindex $row_y end]
set y_top_p [lindex $row_y end-1]
set row_end [expr {$centre + $columns * $pitch + 0.9}]
proc slot_x {side slot} {global pitch centre; expr {$side * ($centre + $slot * $pitch)}}

# ROWS
# Each column is one unit side: its PMOS loads and its NMOS share one drain
# net, so a Metal4 line up the column joins the drains and only the NMOS
# row has node tracks. A feedforward column has dummy loads, and its Metal4
# line runs down instead to the vcpy track of the top load row. Every row
# ends in dummies at both ends, so the innermost gm3 NMOS faces a dummy ring
# and not the cross-coupled pair. Gates go up on
# Metal2 to Metal3 tracks at these offsets above a row's centre. The node
# tracks lie 1.2 um apart with xp and xn furthest apart, to keep the nodes'
# coupling low.
array set offset {vcpx 0.9 vcpy 1.5 in 0.6 xs 1.5 ys 2.7 xo 3.9}
set y_first [lindex $row_y 0]
foreach y $row_y {
    set nmos [expr {$y == $y_n}]
    set cell [expr {$nmos ? "${style}_nmos" : "${style}_pmos"}]
    foreach side {-1 1} {
        set mirror [expr {$side > 0}]
        for {set slot -1} {$slot <= $columns} {incr slot} {
            set x [slot_x $side $slot]
            set xg [expr {$x + $side * 0.41}]
            set yg [expr {$y + 0.41}]
            set kind [lindex $order $slot]
            place $cell $x $y $mirror

            # Dummy at either row end or under a feedforward ring: every terminal on the rail
            if {$slot < 0 || $slot == $columns || (!$nmos && $kind eq "ff")} {
                stub $x [expr {$y - 1.15}] [expr {$y + 0.15}]
                stub $xg [expr {$y - 1.15}] [expr {$yg + 0.15}]
                via via1 $x [expr {$y - 1.0}]
                via via1 $xg [expr {$y - 1.0}]
                continue
            }

            # Drain up to the column's Metal4 line
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.62}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            via via2 $x $y
            rect m3 [expr {$x - 0.1}] [expr {$y - 0.62}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            via via3 $x $y

            if {$nmos && $kind eq "ff"} {
                set gate xs
                set yt [expr {$y_top_p + $offset(vcpy)}]
                trunk $x [expr {$yt - 0.15}] [expr {$y + 0.15}]
                via via3 $x $yt
            } elseif {$nmos} {
                set gate [dict get {gm1 in gm2 ys gq xs gm3 xo} $kind]
                set drain [expr {$kind eq "gm3" ? "ys" : "xs"}]
                set yt [expr {$y + $offset($drain)}]
                trunk $x [expr {$y_first - 0.62}] [expr {$yt + 0.15}]
                via via3 $x $yt
                lappend used($side,$drain) $x
            } else {
                set gate [expr {$kind eq "gm3" ? "vcpy" : "vcpx"}]
            }

            # A stub shorter than 0.72 um is under the Metal2 area rule
            set yt [expr {$y + $offset($gate)}]
            stub $xg [expr {$yg - 0.15}] [expr {max($yt + 0.15, $yg + 0.6)}]
            via via2 $xg $yt
            lappend used($side,$gate) $xg
        }
    }

    # RAIL AND TIE
    set rail_left [expr {$nmos ? -$row_end : -$row_end - 1.3}]
    rect m1 $rail_left [expr {$y - 1.5}] $row_end [expr {$y - 0.8}]
    set tie [expr {$nmos ? "psd" : "nsd"}]
    set tie_contact [expr {$nmos ? "psc" : "nsc"}]
    rect $tie [expr {-$row_end}] [expr {$y - 1.45}] $row_end [expr {$y - 1.15}]
    for {set x [expr {0.4 - $row_end}]} {$x < $row_end - 0.3} {set x [expr {$x + 0.8}]} {
        rect $tie_contact [expr {$x - 0.08}] [expr {$y - 1.38}] [expr {$x + 0.08}] [expr {$y - 1.22}]
    }

    # PMOS TRACKS
    if {!$nmos} {
        set far [expr {max([tcl::mathfunc::max {*}$used(1,vcpx)], [tcl::mathfunc::max {*}$used(1,vcpy)]) + 0.15}]
        track [expr {$y + $offset(vcpx)}] [expr {-$row_end - 2.05}] $far
        track [expr {$y + $offset(vcpy)}] [expr {-$row_end - 2.65}] $far
        via via3 [expr {-$row_end - 1.9}] [expr {$y + $offset(vcpx)}]
        via via3 [expr {-$row_end - 2.5}] [expr {$y + $offset(vcpy)}]
        array unset used
    }
}

# NMOS TRACKS
# The input and Y tracks span their own vias. Both X tracks run on to the
# centre, where own X and other X change places, xp on a Metal4 bridge over
# xn's Metal3 jog.
foreach side {-1 1} {
    lappend used($side,xs) [expr {$side * $x_trunk}]
    lappend used($side,ys) [expr {$side * $y_trunk}] [expr {$side * 2 * $pair}]
    lappend used($side,in) [expr {$side * ($row_end + 0.45)}]
}
set inner_end(-1,xs) -0.55
set inner_end(1,xs) 0.1
set inner_end(-1,xo) 0.3
set inner_end(1,xo) 0.55
foreach side {-1 1} {
    foreach net {in ys} {
        set inner_end($side,$net) [expr {$side > 0 ? [tcl::mathfunc::min {*}$used($side,$net)] - 0.15
                                                    : [tcl::mathfunc::max {*}$used($side,$net)] + 0.15}]
    }
    foreach net {in xo xs ys} {
        set outer [expr {$side > 0 ? [tcl::mathfunc::max {*}$used($side,$net)] + 0.15
                                     : [tcl::mathfunc::min {*}$used($side,$net)] - 0.15}]
        track [expr {$y_n + $offset($net)}] $outer $inner_end($side,$net)
    }
}
set y_xo [expr {$y_n + $offset(xo)}]
set y_xs [expr {$y_n + $offset(xs)}]
set y_mid [expr {($y_xo + $y_xs) / 2}]
rect m3 0.1 [expr {min($y_xo, $y_xs) - 0.1}] 0.3 [expr {max($y_xo, $y_xs) + 0.1}]
via via3 -0.7 $y_xs
rect m4 -0.8 [expr {min($y_mid, $y_xs) - 0.15}] -0.6 [expr {max($y_mid, $y_xs) + 0.15}]
rect m4 -0.8 [expr {$y_mid - 0.1}] 0.8 [expr {$y_mid + 0.1}]
rect m4 0.6 [expr {min($y_mid, $y_xo) - 0.15}] 0.8 [expr {max($y_mid, $y_xo) + 0.15}]
via via3 0.7 $y_xo

# CROSS-COUPLED PAIR
# Each side is two of the ring's gate fingers (W 0.38 um, L 0.3 um) in
# series on one diffusion: the inner device's source goes down to the rail
# and the outer one's drain sits where the ys track ends. Both gates of a
# side join on Metal1 and cross to the other side's drain on Metal3 below
# the X tracks, yn's crossing 0.45 um above yp's.
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos negative w 0.38 l 0.3 nf 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 botc 0 topc 1
set device [instance list celldef negative]
select cell negative
delete
set finger 0.68                 ;# gate pitch, the two devices share the contact between them
set y_ys [expr {$y_n + $offset(ys)}]
foreach side {-1 1} cross {1.0 0.55} {
    set x_drain [expr {2 * $side * $pair}]
    set x_outer [expr {$x_drain - $side * $finger / 2}]
    set x_inner [expr {$x_outer - $side * $finger}]
    set x_source [expr {$x_inner - $side * $finger / 2}]
    set x_gate [expr {($x_inner + $x_outer) / 2}]
    set y_cross [expr {$y_n + $cross}]
    place $device $x_inner $y_n [expr {$side > 0}]
    place $device $x_outer $y_n [expr {$side > 0}]

    # Source to the rail, drain up to the ys track. The shared contact's pad and
    # the drain's are lengthened downwards for the Metal1 area rule.
    rect m1 [expr {$x_source - 0.13}] [expr {$y_n - 0.85}] [expr {$x_source + 0.13}] [expr {$y_n - 0.2}]
    foreach x [list [expr {$x_inner + $side * $finger / 2}] $x_drain] {
        rect m1 [expr {$x - 0.13}] [expr {$y_n - 0.45}] [expr {$x + 0.13}] [expr {$y_n + 0.025}]
    }
    via via1 $x_drain [expr {$y_n - 0.2}]
    stub $x_drain [expr {$y_n - 0.35}] [expr {$y_ys + 0.15}]
    via via2 $x_drain $y_ys

    # Gates joined, then across to the other drain
    rect m1 [expr {min($x_inner, $x_outer) - 0.13}] [expr {$y_n + 0.235}] \
        [expr {max($x_inner, $x_outer) + 0.13}] [expr {$y_n + 0.555}]
    via via1 $x_gate [expr {$y_n + 0.4}]
    stub $x_gate [expr {$y_n + 0.25}] [expr {$y_n + 1.15}]
    via via2 $x_gate $y_cross
    via via2 [expr {-$x_drain}] $y_cross
    track $y_cross [expr {$x_gate + $side * 0.15}] [expr {-$x_drain - $side * 0.15}]
}

# WELL AND SUPPLY BARS
rect nwell [expr {-$row_end - 0.4}] -1.8 [expr {$row_end + 0.4}] [expr {$y_top_p + 1.3}]
rect m1 [expr {-$row_end - 1.3}] -1.5 [expr {-$row_end - 0.7}] [expr {$y_top_p - 0.8}]
trunk [expr {-$row_end - 1.9}] [expr {$offset(vcpx) - 0.15}] [expr {$y_top_p + $offset(vcpx) + 0.15}]
trunk [expr {-$row_end - 2.5}] [expr {$offset(vcpy) - 0.15}] [expr {$y_top_p + $offset(vcpy) + 0.15}]

# CAPACITORS
# Top plate (TopMetal1) on the node and bottom plate (Metal5) on vss. The
# X pair sits just above the rows and the Y pair above it.
set foot_x [expr {$cap_x + 1.2}]
set foot_y [expr {$cap_y + 1.2}]
set y_cap_x [expr {$y_n + 5.5}]
set y_cap_y [expr {$y_cap_x + $foot_x + 4.0}]
foreach side {-1 1} suffix {p n} {
    foreach node {x y} size [list $cap_x $cap_y] foot [list $foot_x $foot_y] y0 [list $y_cap_x $y_cap_y] {
        set x0 [expr {$side > 0 ? $gap : -$gap - $foot}]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        magic::gencell sg13g2::cap_cmim c$node$suffix w $size l $size
        set plate_edge [expr {$side > 0 ? $x0 + $foot : $x0}]

        # Bottom plate tab to the vss trunk
        set tab_y [expr {$y0 + $foot / 2}]
        set inside [expr {$plate_edge - $side * 0.3}]
        rect m5 [expr {min($inside, $side * ($vss_trunk + 0.4))}] [expr {$tab_y - 0.75}] \
            [expr {max($inside, $side * ($vss_trunk + 0.4))}] [expr {$tab_y + 0.75}]
        via via4 [expr {$side * $vss_trunk}] $tab_y
    }

    # X: straight up from the rows into the bottom of its capacitor
    set x [expr {$side * $x_trunk}]
    set y_stack [expr {$y_cap_x - 1.5}]
    via via3 $x $y_xs
    trunk $x [expr {$y_xs - 0.15}] [expr {$y_stack - 0.45}]
    stack_to_top $x $y_stack
    rect m6 [expr {$x - 0.82}] $y_stack [expr {$x + 0.82}] [expr {$y_cap_x + 2.0}]

    # Y: past the X capacitor, then across into its own
    set x [expr {$side * $y_trunk}]
    set y_stack [expr {$y_cap_y + 2.0}]
    set y_ys [expr {$y_n + $offset(ys)}]
    via via3 $x $y_ys
    trunk $x [expr {$y_ys - 0.15}] [expr {$y_stack - 0.45}]
    stack_to_top $x $y_stack
    set plate [expr {$side * ($gap + $foot_y - 1.3)}]
    rect m6 [expr {min($x, $plate)}] [expr {$y_stack - 0.82}] [expr {max($x, $plate)}] [expr {$y_stack + 0.82}]

    # vss from the NMOS rail up to both bottom plates
    set x [expr {$side * $vss_trunk}]
    set y_rail [expr {$y_n - 0.95}]
    via via1 $x $y_rail
    rect m2 [expr {$x - 0.19}] [expr {$y_rail - 0.19}] [expr {$x + 0.19}] [expr {$y_rail + 0.19}]
    via via2 $x $y_rail
    rect m3 [expr {$x - 0.19}] [expr {$y_rail - 0.19}] [expr {$x + 0.19}] [expr {$y_rail + 0.19}]
    via via3 $x $y_rail
    trunk $x [expr {$y_rail - 0.15}] [expr {$y_cap_y + $foot_y / 2 + 0.15}]
}

# PORTS
set t_in [expr {$y_n + $offset(in)}]
set labels [list \
    inp m3 [expr {$row_end + 0.4}] $t_in \
    inn m3 [expr {-$row_end - 0.4}] $t_in \
    xp m4 -$x_trunk [expr {$y_n + 3.4}] \
    xn m4 $x_trunk [expr {$y_n + 3.4}] \
    yp m4 -$y_trunk [expr {$y_n + 3.4}] \
    yn m4 $y_trunk [expr {$y_n + 3.4}] \
    vcpx m4 [expr {-$row_end - 1.9}] 3.0 \
    vcpy m4 [expr {-$row_end - 2.5}] 3.0 \
    vdd m1 [expr {-$row_end - 1.0}] -1.15 \
    vss m1 [expr {-$row_end + 0.5}] [expr {$y_n - 1.15}]]
set index 1
foreach {name layer x y} $labels {
    pin $name $layer $x $y
    port make $index
    incr index
}

# WRITE
select top cell
set name [expr {$style eq "ring" ? "lpf_core" : "lpf_core_$style"}]
gds write $out/$name.gds
puts "lpf_core ($style): [box values]"
quit -noprompt
