# cp_core layout

# Device sizes, in um, and connections (drain gate source), as in ip/cp_pump.sp.
# w and l are per finger and m is the schematic's count. A size change is one edit here.
set devices {
    xpfix   pfet 0.5  10    168  vdd     vbp      fix
    xpb0    pfet 0.5  10    1    vdd     vbp      bit0
    xpb1    pfet 0.5  10    2    vdd     vbp      bit1
    xpb2    pfet 0.5  10    4    vdd     vbp      bit2
    xpb3    pfet 0.5  10    8    vdd     vbp      bit3
    xpb4    pfet 0.5  10    16   vdd     vbp      bit4
    xpb5    pfet 0.5  10    32   vdd     vbp      bit5
    xph1    pfet 0.5  10    1    vdd     vbp      halfmid
    xph2    pfet 0.5  10    1    halfmid vbp      bith
    xsfix   pfet 0.42 0.15  168  fix     vss      sp
    xsb0p   pfet 0.42 0.15  1    bit0    codeb0   sp
    xsb0o   pfet 0.42 0.15  1    bit0    code0    boff
    xsb1p   pfet 0.42 0.15  2    bit1    codeb1   sp
    xsb1o   pfet 0.42 0.15  2    bit1    code1    boff
    xsb2p   pfet 0.42 0.15  4    bit2    codeb2   sp
    xsb2o   pfet 0.42 0.15  4    bit2    code2    boff
    xsb3p   pfet 0.42 0.15  8    bit3    codeb3   sp
    xsb3o   pfet 0.42 0.15  8    bit3    code3    boff
    xsb4p   pfet 0.42 0.15  16   bit4    codeb4   sp
    xsb4o   pfet 0.42 0.15  16   bit4    code4    boff
    xsb5p   pfet 0.42 0.15  32   bit5    codeb5   sp
    xsb5o   pfet 0.42 0.15  32   bit5    code5    boff
    xshp    pfet 0.42 0.15  1    bith    halfb    sp
    xsho    pfet 0.42 0.15  1    bith    half     boff
    xib0p   pfet 0.42 0.15  1    codeb0  code0    vdd
    xib0n   nfet 0.42 0.15  1    codeb0  code0    vss
    xib1p   pfet 0.42 0.15  1    codeb1  code1    vdd
    xib1n   nfet 0.42 0.15  1    codeb1  code1    vss
    xib2p   pfet 0.42 0.15  1    codeb2  code2    vdd
    xib2n   nfet 0.42 0.15  1    codeb2  code2    vss
    xib3p   pfet 0.42 0.15  1    codeb3  code3    vdd
    xib3n   nfet 0.42 0.15  1    codeb3  code3    vss
    xib4p   pfet 0.42 0.15  1    codeb4  code4    vdd
    xib4n   nfet 0.42 0.15  1    codeb4  code4    vss
    xib5p   pfet 0.42 0.15  1    codeb5  code5    vdd
    xib5n   nfet 0.42 0.15  1    codeb5  code5    vss
    xihp    pfet 0.42 0.15  1    halfb   half     vdd
    xihn    nfet 0.42 0.15  1    halfb   half     vss
    xcoff   pfet 1.5  0.5   1    boffd   vbpc     boff
    xoffen  nfet 1    0.15  1    boffd   en       vss
    xpksp   pfet 2    0.15  1    sp      en       vdd
    xpkbo   pfet 1    0.15  1    boff    en       vdd
    xnksn   nfet 2    0.15  1    sn      enb      vss
    xcu     pfet 10   0.5   1    sw_up   vbpc     sp
    xnsink  nfet 4    10    20   sn      vbn      vss
    xcd     nfet 14   1     1    sw_dn   vbnc     sn
    xsuo    nfet 2    0.15  1    sw_up   gup_out  out
    xsud    nfet 2    0.15  1    sw_up   gup_dump dump
    xsdo    nfet 2    0.15  1    out     gdn_out  sw_dn
    xsdd    nfet 2    0.15  1    dump    gdn_dump sw_dn
    xduo    nfet 1    0.15  1    out     gup_dump out
    xdud    nfet 1    0.15  1    dump    gup_out  dump
    xddo    nfet 1    0.15  1    out     gdn_dump out
    xddd    nfet 1    0.15  1    dump    gdn_out  dump
    xrbuo   nfet 0.42 0.5   1    gup_out gup_dump dump
    xrbud   nfet 0.42 0.5   1    gup_dump gup_out dump
    xrbdo   nfet 0.42 0.5   1    gdn_out gdn_dump dump
    xrbdd   nfet 0.42 0.5   1    gdn_dump gdn_out dump
    xkuo    nfet 0.42 0.5   1    gup_out enb      vss
    xkud    nfet 0.42 0.5   1    gup_dump enb     vss
    xkdo    nfet 0.42 0.5   1    gdn_out enb      vss
    xkdd    nfet 0.42 0.5   1    gdn_dump enb     vss
    xiep    pfet 0.42 0.15  1    enb     en       vdd
    xien    nfet 0.42 0.15  1    enb     en       vss
    xifp    pfet 0.42 0.15  1    enfb    enf      vdd
    xifn    nfet 0.42 0.15  1    enfb    enf      vss
    xfbs    nfet 1    0.15  1    ibn     enf      fbias
    xfbp    pfet 1    0.15  1    ibn     enfb     fbias
    xfbd    nfet 2    2     1    fbias   fbias    vss
    xfbg    nfet 0.42 0.15  1    fbias   enfb     vss
    xft     nfet 2    4     1    ftail   fbias    vss
    xfia    nfet 4    2     2    fmir    dump     ftail
    xfib    nfet 4    2     2    fx      out      ftail
    xfla    pfet 4    2     4    fmir    fmir     vdd
    xflb    pfet 4    2     4    fx      fmir     vdd
    xfpn    nfet 1    8     1    pbias   fbias    vss
    xfpd    pfet 1    2     1    pbias   pbias    vdd
    xfpt    pfet 2    2     1    ptail   pbias    vdd
    xfpa    plvt 4    1     2    fna     dump     ptail
    xfpb    plvt 4    1     2    fnb     out      ptail
    xfna    nfet 2    2     1    fna     fna      vss
    xfnb    nfet 2    2     1    fnb     fnb      vss
    xfma    nfet 2    2     1    fx      fna      vss
    xfmb    nfet 2    2     1    fmir    fnb      vss
    xfo     pfet 2    0.5   20   dump    fx       vdd
    xfs     nfet 2    2     5    dump    fbias    vss
    xfoff   pfet 0.42 0.15  1    fx      enf      vdd
    xfmn    nfet 0.84 0.15  1    fx      enf      fxr
    xfmp    pfet 0.84 0.15  1    fx      enfb     fxr
    xfzn    nfet 0.42 0.15  1    fz      enfb     dump
    xfzp    pfet 0.84 0.15  1    fz      enf      dump
    xdtn    nfet 0.42 0.15  1    dump    enb      out
    xdtp    pfet 0.84 0.15  1    dump    en       out
    xfrz    res  0.69 30    1    fxr     vss      fz
    xcbuo   cap  3.9  7.8   1    gup_out -        up
    xcbud   cap  3.9  7.8   1    gup_dump -       upb
    xcbdo   cap  3.9  7.8   1    gdn_out -        dn
    xcbdd   cap  3.9  7.8   1    gdn_dump -       dnb
    xfcc    cap  15.5 15.5  1    fz      -        dump
    xcdump  cap  27.4 27.4  1    dump    -        vss
}

# Wide devices drawn as this many parallel fingers of w / n, so rows stay low
set folds {xcu 4 xcd 4}

# Long switch arrays drawn as this many devices in a row
set splits {xsfix 4}

# Periphery rows of one pump, bottom to top; the replica's rows are their mirror image.
# A kind marked ^ sits over the row before it and reaches down into that row's channel, so the
# up cascode, its switches and their bootstraps share one channel; the down path has a row.
# Kind b stacks its caps over the unit array, beside the column, reaching down into the channel
# of the row before it.
set rows {
    p  {xcu xcoff xpksp xpkbo xdtp xiep xifp xib0p xib1p xib2p xib3p xib4p xib5p xihp}
    n^ {xsuo xduo xsud xdud xcbuo xcbud xrbuo xrbud xkuo xkud}
    n  {xcd xsdo xsdd xddo xddd xcbdo xcbdd xrbdo xrbdd xkdo xkdd}
    n  {xnksn xdtn xoffen xien xifn xib0n xib1n xib2n xib3n xib4n xib5n xihn}
    n  {xfbs xfbd xfbg xft xfia xfib xfs xfmn xfzn}
    n  {xfpn xfna xfnb xfma xfmb}
    p  {xfla xflb xfpd xfpt xfpa xfpb}
    p  {xfo xfoff xfmp xfzp xfbp}
    b  {xcdump xfcc}
    r  {xfrz}
    s  {xsfix.0 xsfix.1}
    s  {xsfix.2 xsfix.3}
    s  {xsb5p xsb5o xsb4p}
    s  {xsb4o xsb3p xsb3o xsb2p xsb2o xsb1p xsb1o xsb0p xsb0o xshp xsho}
}

# Nets common to both pumps; every other net takes the suffix _m (main) or _r (replica)
set shared {vdd vss vbp vbpc vbn vbnc code0 code1 code2 code3 code4 code5}

# Ports, in the order of the .subckt line of ip/cp_core.sp
set file [open ip/cp_core.sp r]
set text [string map {"\n+" " "} [read $file]]
close $file
if {![regexp -line {^\.subckt\s+cp_core\s+(.*)$} $text -> ports]} {error "no cp_core in ip/cp_core.sp"}
set ports [regexp -all -inline {\S+} $ports]

# Unit array: rows, active columns, dummy columns at each end, pitches
set unit_rows 6
set unit_columns 78
set unit_dummies 2
set unit_pitch 0.8
set drain_gap 0.8
set source_gap 1.2

# Routing pitches: m3 tracks, m4 verticals, m4 risers beside the unit array
set track_pitch 0.7
set global_pitch 0.7
set riser_pitch 0.8

# Width of each pump's column of rows
set column_width 46.0

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# ---------------------------------------------------------------- geometry helpers

snap internal
drc off

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

# Sides that the next drawing goes to: 0 main, 1 replica (mirror about x = 0)
set sides {0}

proc xs {x side} {
    if {$side} {return [expr {-$x}]}
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    foreach side $::sides {
        set a [xs $x1 $side]
        set b [xs $x2 $side]
        if {$a > $b} {lassign [list $a $b] b a}
        box values [internal $a] [internal $y1] [internal $b] [internal $y2]
        paint $layer
    }
}

# Wire between two points, centred on them, of width w
proc hwire {layer x1 x2 y w} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    set h [expr {$w / 2.0}]
    rect $layer $x1 [grid [expr {$y - $h}]] $x2 [grid [expr {$y + $h}]]
}

proc vwire {layer x y1 y2 w} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    set h [expr {$w / 2.0}]
    rect $layer [grid [expr {$x - $h}]] $y1 [grid [expr {$x + $h}]] $y2
}

proc pad {layer x y hx hy} {
    rect $layer [grid [expr {$x - $hx}]] [grid [expr {$y - $hy}]] \
        [grid [expr {$x + $hx}]] [grid [expr {$y + $hy}]]
}

# Vias as the kit draws them: cut area, then each metal's longer enclosure in direction h or v
proc stretch {dir long short} {
    if {$dir eq "h"} {return [list $long $short]}
    return [list $short $long]
}

proc via1 {x y {lower v} {upper v}} {
    pad via1 $x $y 0.13 0.13
    pad m1 $x $y {*}[stretch $lower 0.18 0.13]
    pad m2 $x $y {*}[stretch $upper 0.18 0.13]
}

proc via2 {x y {lower v} {upper h}} {
    pad via2 $x $y 0.14 0.14
    pad m2 $x $y {*}[stretch $lower 0.19 0.14]
    pad m3 $x $y {*}[stretch $upper 0.19 0.165]
}

proc via3 {x y {lower h} {upper v}} {
    pad via3 $x $y 0.16 0.16
    pad m3 $x $y {*}[stretch $lower 0.21 0.16]
    pad m4 $x $y 0.165 0.165
}

proc stack24 {x y} {
    via2 $x $y h v
    pad m3 $x $y 0.18 0.35
    via3 $x $y v v
}

proc mcon {x y} {
    pad mcon $x $y 0.085 0.085
    pad m1 $x $y 0.145 0.115
}

# Instance of a cell, its origin at (x, y), mirrored on the replica side
proc place {cell x y {transform 0}} {
    foreach side $::sides {
        set t $transform
        if {$side} {
            set t [dict get {0 h 90 90h 180 180h 270 270h} $transform]
        }
        getcell $cell child 0 0 parent [internal [xs $x $side]] [internal $y] $t
    }
}

proc label_net {name layer x y} {
    foreach side $::sides {
        set text [side_name $name $side]
        set index [lsearch -exact $::ports $text]
        set x0 [xs $x $side]
        box values [internal $x0] [internal $y] [internal $x0] [internal $y]
        label $text FreeSans 0.3 0 0 0 c $layer
        if {$index >= 0} {
            port make [expr {$index + 1}]
            set ::labelled($text) 1
        }
    }
}

# Net name of a pump net on one side
proc side_name {net side} {
    if {[lsearch -exact $::shared $net] >= 0} {return $net}
    set net [regsub {_[mr]$} $net ""]
    if {$side} {return ${net}_r}
    return ${net}_m
}

# ---------------------------------------------------------------- device cells

# Bounding box, in um, of one layer inside the cell being edited
proc layer_box {layer} {
    select top cell
    set all [box values]
    select clear
    box values {*}$all
    select area $layer
    set found [select bbox]
    select clear
    set box {}
    foreach value $found {lappend box [expr {$value / 200.0}]}
    return $box
}

proc fmt {value} {
    return [string map {. p} [format %g $value]]
}

# MOS cell from the kit's generator: w per finger, nf fingers side by side
proc mos_cell {type w l nf} {
    set name cp_core_${type}_w[fmt $w]_l[fmt $l]_f$nf
    if {[info exists ::cell_info($name)]} {return $name}
    set spice [list w [expr {$w * $nf}] l $l nf $nf m 1]
    # plvt: the low-threshold PMOS, whose gate layer is pfetlvt
    set generator [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8
        plvt sky130_fd_pr__pfet_01v8_lvt} $type]
    set parameters [dict merge [sky130::${generator}_defaults] \
        [sky130::${generator}_convert $spice] {guard 0 topc 1 botc 0}]
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $parameters
    set gate [layer_box [dict get {nfet nfet pfet pfet plvt pfetlvt} $type]]
    set contacts [layer_box [string index $type 0]dc]
    set poly [layer_box pc]
    popstack

    # contact centres, gate contact rows
    set first [expr {[lindex $contacts 0] + 0.085}]
    set last [expr {[lindex $contacts 2] - 0.085}]
    set step [expr {$nf > 0 ? ($last - $first) / $nf : 0}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {lappend xs [grid [expr {$first + $j * $step}]]}
    set bottom [lindex $gate 1]
    set top [lindex $gate 3]
    set top_row [grid [expr {[lindex $poly 3] - 0.085}]]
    set bottom_row [grid [expr {[lindex $poly 1] + 0.085}]]
    set both [expr {$bottom_row < $bottom}]
    set ::cell_info($name) [dict create kind mos type $type w $w l $l nf $nf \
        contacts $xs bottom $bottom top $top top_row $top_row \
        bottom_row [expr {$both ? $bottom_row : ""}]]
    return $name
}

proc res_cell {w l} {
    set name cp_core_res_w[fmt $w]_l[fmt $l]
    if {[info exists ::cell_info($name)]} {return $name}
    set generator sky130_fd_pr__res_high_po_0p69
    if {$w != 0.69} {error "no res_high_po generator for w = $w"}
    set parameters [dict merge [sky130::${generator}_defaults] \
        [sky130::${generator}_convert [list w $w l $l]] {guard 0 nx 1}]
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $parameters
    set ends [layer_box xpc]
    set all [layer_box m1]
    popstack
    # drawn upright; placed turned by 90, so its ends lie at x = -y
    set ::cell_info($name) [dict create kind res \
        ends [list [expr {-([lindex $ends 3] - 1.08)}] [expr {-([lindex $ends 1] + 1.08)}]] \
        half_width [expr {([lindex $all 2] - [lindex $all 0]) / 2.0}] \
        half_length [expr {([lindex $all 3] - [lindex $all 1]) / 2.0}]]
    return $name
}

proc cap_cell {w l} {
    set name cp_core_cap_w[fmt $w]_l[fmt $l]
    if {[info exists ::cell_info($name)]} {return $name}
    set generator sky130_fd_pr__cap_mim_m3_1
    set parameters [dict merge [sky130::${generator}_defaults] \
        [sky130::${generator}_convert [list w $w l $l]] {nx 1 ny 1}]
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $parameters
    set top_plate [layer_box mimcc]
    set bottom_plate [layer_box via3]
    set plate [layer_box m3]
    popstack
    set ::cell_info($name) [dict create kind cap top_plate $top_plate \
        bottom_plate $bottom_plate outline $plate]
    return $name
}

# ---------------------------------------------------------------- device table

foreach {name type w l m drain gate source} $devices {
    dict set table $name [dict create type $type w $w l $l m $m \
        drain $drain gate $gate source $source]
}

proc size {name key} {
    return [dict get $::table $name $key]
}

# Expand a row entry (name, or name.k of a split device) into drawing data
proc row_device {entry} {
    set name [lindex [split $entry .] 0]
    set spec [dict get $::table $name]
    set type [dict get $spec type]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set m [dict get $spec m]
    set d [dict get $spec drain]
    set g [dict get $spec gate]
    set s [dict get $spec source]
    switch $type {
        res {
            set cell [res_cell $w $l]
            return [dict create name $entry kind res cell $cell nets [list $d $s]]
        }
        cap {
            set cell [cap_cell $w $l]
            return [dict create name $entry kind cap cell $cell nets [list $d $s]]
        }
    }
    set nf $m
    if {[dict exists $::folds $name]} {
        set fold [dict get $::folds $name]
        set w [grid [expr {double($w) / $fold}]]
        set nf [expr {$nf * $fold}]
    }
    if {[dict exists $::splits $name]} {
        set nf [expr {$nf / [dict get $::splits $name]}]
    }
    set cell [mos_cell $type $w $l $nf]
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend nets [expr {$j % 2 ? $s : $d}]
    }
    return [dict create name $entry kind mos cell $cell nets $nets gate $g]
}

# Full net name on the main side: shared nets keep their names, pump nets take _m
proc full {net} {
    if {[lsearch -exact $::shared $net] >= 0} {return $net}
    if {[regexp {_[mr]$} $net]} {return $net}
    return ${net}_m
}

# ---------------------------------------------------------------- unit array placement

proc unit_cell {w l} {
    set name cp_core_unit
    set generator sky130_fd_pr__pfet_01v8
    set parameters [dict merge [sky130::${generator}_defaults] \
        [sky130::${generator}_convert [list w $w l $l nf 1 m 1]] {guard 0 topc 0 botc 0}]
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $parameters
    set gate [layer_box pfet]
    set contacts [layer_box pdc]
    if {abs([lindex $gate 1] + [lindex $gate 3]) > 0.001} {error "unit gate is off centre"}

    # poly ears, so that the gates of a row join into one sheet
    set half [expr {$::unit_pitch / 2.0}]
    foreach {y1 y2} [list [lindex $gate 3] $half -$half [lindex $gate 1]] {
        box values [internal [lindex $gate 0]] [internal $y1] [internal [lindex $gate 2]] [internal $y2]
        paint poly
    }
    popstack
    set ::unit_contact [grid [expr {[lindex $contacts 2] - 0.085}]]
    set ::unit_half_l [grid [lindex $gate 2]]
    return $name
}

# Pump of a unit slot: ABBA along a row, BAAB in the next, the same through the centre
proc unit_pump {row column} {
    set a [expr {$column % 4 == 0 || $column % 4 == 3}]
    if {$row % 2} {set a [expr {!$a}]}
    return [expr {$a ? "m" : "r"}]
}

proc mirror_slot {row column} {
    return [list [expr {$::unit_rows - 1 - $row}] [expr {$::unit_columns - 1 - $column}]]
}

# Roles of the unit slots. Each group fills pairs of slots mirrored through the array's centre,
# so its centroid is the centre. The replica's bit 0 takes the mirror of the main's, and the
# replica's last pair of slots, at two row ends, stays empty.
proc assign_units {} {
    set rows $::unit_rows
    set columns $::unit_columns
    set lower [expr {$rows / 2}]
    set middle [expr {$lower - 1}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[unit_pump $row $c] ne [unit_pump {*}[mirror_slot $row $c]]} {
                error "unit pattern is not symmetric through the centre"
            }
        }
    }

    set pairs [dict create fix [expr {[size xpfix m] / 2}]]
    foreach bit {2 3 4 5} {dict set pairs bit$bit [expr {[size xpb$bit m] / 2}]}
    if {[size xpb0 m] != 1 || [size xpb1 m] != 2 || [size xph1 m] != 1 || [size xph2 m] != 1} {
        error "unit array expects bit 0 of one unit, bit 1 of two and a half cell of two"
    }
    set units [expr {2 * [tcl::mathop::+ {*}[dict values $pairs]] + 5}]
    if {$rows * $columns / 2 != $units + 1} {
        error "unit array holds [expr {$rows * $columns / 2}] slots a pump, for $units units"
    }

    set roles [dict create]
    set used {}
    set centre [expr {($columns - 1) / 2.0}]
    foreach pump {m r} {
        set near($pump) {}
        for {set c 0} {$c < $columns} {incr c} {
            if {[unit_pump $middle $c] eq $pump} {lappend near($pump) [list [expr {abs($c - $centre)}] $c]}
        }
        set near($pump) [lsort -real -index 0 $near($pump)]
    }

    # bit 0 of both pumps through the centre, then the half cells and bit 1 beside it
    set c [lindex $near(m) 0 1]
    dict set roles $middle,$c {bit0 m}
    dict set roles [join [mirror_slot $middle $c] ,] {bit0 r}
    lappend used $middle,$c
    foreach pump {m r} first [list 1 0] {
        foreach {low high} {xph1 xph2 bit1 bit1} index [list $first [expr {$first + 1}]] {
            set c [lindex $near($pump) $index 1]
            dict set roles $middle,$c [list $low $pump]
            dict set roles [join [mirror_slot $middle $c] ,] [list $high $pump]
            lappend used $middle,$c
        }
    }

    # the replica's spare pair at two row ends
    set spare ""
    for {set row 0} {$row < $lower && $spare eq ""} {incr row} {
        foreach c [list 0 [expr {$columns - 1}]] {
            if {[unit_pump $row $c] eq "r"} {set spare $row,$c; break}
        }
    }
    dict set roles $spare {hole r}
    dict set roles [join [mirror_slot {*}[split $spare ,]] ,] {hole r}
    lappend used $spare

    foreach pump {m r} {
        # the other lower-half slots in serpentine order
        set free {}
        for {set row 0} {$row < $lower} {incr row} {
            set order {}
            for {set c 0} {$c < $columns} {incr c} {lappend order $c}
            if {$row % 2} {set order [lreverse $order]}
            foreach c $order {
                if {[unit_pump $row $c] eq $pump && [lsearch $used $row,$c] < 0} {lappend free $row,$c}
            }
        }

        # spread each bit evenly along that order, the smallest first
        set count [llength $free]
        set taken [lrepeat $count ""]
        set offset 0.0
        foreach group {bit2 bit3 bit4 bit5} {
            set n [dict get $pairs $group]
            for {set i 0} {$i < $n} {incr i} {
                set target [expr {int(($i + 0.5 + $offset) * $count / $n) % $count}]
                for {set step 0} {$step < $count} {incr step} {
                    set index [expr {($target + ($step % 2 ? -1 : 1) * (($step + 1) / 2) + $count) % $count}]
                    if {[lindex $taken $index] eq ""} break
                }
                lset taken $index $group
            }
            set offset [expr {$offset + 0.17}]
        }
        if {$count != [dict get $pairs fix] + [llength [lsearch -all -not -exact $taken ""]]} {
            error "unit array: [expr {$count}] free slots for the [dict get $pairs fix] fixed pairs and the bits"
        }
        foreach slot $free group $taken {
            if {$group eq ""} {set group fix}
            dict set roles $slot [list $group $pump]
            dict set roles [join [mirror_slot {*}[split $slot ,]] ,] [list $group $pump]
        }
    }
    return $roles
}

# Nets of the bus tracks over each row's gates, nearest the vdd end first
set bus_nets {}
foreach net {halfmid bith bit0 bit1 bit2 bit3 bit4 bit5 fix} {
    lappend bus_nets ${net}_m ${net}_r
}

# Columns beside the unit array, main side: the vbp contacts, the dummies with their own
# vdd contacts, the well ring, then the m4 risers; the replica's side mirrors them
proc riser_positions {} {
    set first [expr {-($::unit_columns - 1) / 2.0 * $::unit_pitch}]
    set ::poly_column [grid [expr {$first - $::unit_pitch}]]
    set ::dummy_xs {}
    for {set j 1} {$j <= $::unit_dummies} {incr j} {
        lappend ::dummy_xs [grid [expr {$::poly_column - $j * $::unit_pitch}]]
    }
    set ::dummy_column [grid [expr {[lindex $::dummy_xs end] - $::unit_pitch}]]
    set ::ring_x [grid [expr {$::dummy_column - 0.7}]]
    set x [grid [expr {$::ring_x - 0.9}]]
    foreach net {halfmid_m bith_m bit0_m bit1_m bit2_m bit3_m bit4_m bit5_m fix_m vdd} {
        set ::fixed($net) $x
        set x [grid [expr {$x - $::riser_pitch}]]
    }
    set ::fixed(vbp) $::poly_column
    set ::corridor_left [expr {$x + $::riser_pitch - 0.5}]
}

proc global_point {net x y} {
    lappend ::global_points($net) [list $x $y]
}

# Poly contact column over a row's gate sheet at x
proc poly_contacts {x y} {
    set half $::unit_half_l
    set y1 [grid [expr {$y - $half + 0.2}]]
    set y2 [grid [expr {$y + $half - 0.2}]]
    rect pc [grid [expr {$x - 0.085}]] $y1 [grid [expr {$x + 0.085}]] $y2
    rect li [grid [expr {$x - 0.085}]] [grid [expr {$y1 - 0.08}]] [grid [expr {$x + 0.085}]] [grid [expr {$y2 + 0.08}]]
    rect mcon [grid [expr {$x - 0.085}]] $y1 [grid [expr {$x + 0.085}]] $y2
}

# vdd end of a row's units: below the row centre in even rows, above it in odd ones
proc vdd_end {row y} {
    if {$row % 2} {return [grid [expr {$y + $::unit_contact}]]}
    return [grid [expr {$y - $::unit_contact}]]
}

proc draw_unit_array {y0} {
    set rows $::unit_rows
    set columns $::unit_columns
    set pitch $::unit_pitch
    set cell [unit_cell [size xpfix w] [size xpfix l]]
    set c $::unit_contact
    set half_l $::unit_half_l
    for {set k 0} {$k < $columns} {incr k} {
        lappend xs [grid [expr {($k - ($columns - 1) / 2.0) * $pitch}]]
    }
    set x_first [lindex $xs 0]
    set x_last [lindex $xs end]
    set x_outer [lindex $::dummy_xs end]
    set xc $::poly_column
    set xd $::dummy_column
    set xr $::ring_x
    if {$rows % 2} {error "the unit array needs an even number of rows"}

    # row centres and the vdd straps between facing sources
    set straps [list $y0]
    set y [expr {$y0 + $::source_gap / 2.0 + $c}]
    for {set r 0} {$r < $rows} {incr r} {
        if {$r > 0} {
            set gap [expr {$r % 2 ? $::drain_gap : $::source_gap}]
            set y [expr {$y + 2 * $c + $gap}]
        }
        lappend centres [grid $y]
        if {$r % 2} {lappend straps [grid [expr {$y + $c + $::source_gap / 2.0}]]}
    }
    set bottom [lindex $straps 0]
    set top [lindex $straps end]
    set roles [assign_units]

    # units, turned so that the gate length runs up the row; poly alone in the two empty slots
    set ::sides {0}
    for {set r 0} {$r < $rows} {incr r} {
        set y [lindex $centres $r]
        for {set k 0} {$k < $columns} {incr k} {
            set x [lindex $xs $k]
            if {[lindex [dict get $roles $r,$k] 0] eq "hole"} {
                rect poly [grid [expr {$x - $pitch / 2.0}]] [grid [expr {$y - $half_l}]] \
                    [grid [expr {$x + $pitch / 2.0}]] [grid [expr {$y + $half_l}]]
            } else {
                place $cell $x $y 90
            }
        }
    }

    # dummies at both row ends, on their own poly tied to vdd
    set ::sides {0 1}
    foreach y $centres {
        foreach x $::dummy_xs {place $cell $x $y 90}
        rect poly [grid [expr {$xc - 0.165}]] [grid [expr {$y - $half_l}]] \
            [grid [expr {$x_first - $pitch / 2.0 + 0.05}]] [grid [expr {$y + $half_l}]]
        rect poly [grid [expr {$xd - 0.165}]] [grid [expr {$y - $half_l}]] \
            [grid [expr {$x_outer - $pitch / 2.0 + 0.05}]] [grid [expr {$y + $half_l}]]
        poly_contacts $xc $y
        poly_contacts $xd $y
    }
    vwire m1 $xd [grid [expr {$bottom - 0.715}]] [grid [expr {$top + 0.715}]] 0.26

    # vbp up the inner contact columns, to the riser through each drain gap
    for {set r 0} {$r < $rows} {incr r 2} {
        set low [lindex $centres $r]
        set high [lindex $centres [expr {$r + 1}]]
        vwire m1 $xc [grid [expr {$low - $half_l + 0.14}]] [grid [expr {$high + $half_l - 0.14}]] 0.26
        set gap [grid [expr {$low + $c + $::drain_gap / 2.0}]]
        via1 $xc $gap v v
        stack24 $xc $gap
        global_point vbp $xc $gap
    }

    # well ties: a tap strip under every vdd strap, and up both sides, as one ring
    set ::sides {0}
    foreach g $straps {
        rect nsd [grid [expr {$x_outer - 0.3}]] [grid [expr {$g - 0.145}]] [grid [expr {-$x_outer + 0.3}]] [grid [expr {$g + 0.145}]]
        rect nsc [grid [expr {$x_outer - 0.1}]] [grid [expr {$g - 0.085}]] [grid [expr {-$x_outer + 0.1}]] [grid [expr {$g + 0.085}]]
        rect li [grid [expr {$x_outer - 0.28}]] [grid [expr {$g - 0.085}]] [grid [expr {-$x_outer + 0.28}]] [grid [expr {$g + 0.085}]]
        rect mcon [grid [expr {$x_outer - 0.1}]] [grid [expr {$g - 0.085}]] [grid [expr {-$x_outer + 0.1}]] [grid [expr {$g + 0.085}]]
    }
    set ::sides {0 1}
    foreach g [list $bottom $top] {
        rect nsd [grid [expr {$xr - 0.145}]] [grid [expr {$g - 0.145}]] [grid [expr {$x_outer - 0.3}]] [grid [expr {$g + 0.145}]]
        rect li [grid [expr {$xr - 0.085}]] [grid [expr {$g - 0.085}]] [grid [expr {$x_outer - 0.2}]] [grid [expr {$g + 0.085}]]
        rect m1 [grid [expr {$xr - 0.15}]] [grid [expr {$g - 0.715}]] [grid [expr {$xd - 0.13}]] [grid [expr {$g + 0.715}]]
    }
    rect nsd [grid [expr {$xr - 0.145}]] [grid [expr {$bottom - 0.145}]] [grid [expr {$xr + 0.145}]] [grid [expr {$top + 0.145}]]
    rect nsc [grid [expr {$xr - 0.085}]] [grid [expr {$bottom + 0.4}]] [grid [expr {$xr + 0.085}]] [grid [expr {$top - 0.4}]]
    rect li [grid [expr {$xr - 0.085}]] [grid [expr {$bottom - 0.085}]] [grid [expr {$xr + 0.085}]] [grid [expr {$top + 0.085}]]
    rect mcon [grid [expr {$xr - 0.085}]] [grid [expr {$bottom + 0.4}]] [grid [expr {$xr + 0.085}]] [grid [expr {$top - 0.4}]]
    rect m1 [grid [expr {$xr - 0.15}]] [grid [expr {$bottom - 0.715}]] [grid [expr {$xr + 0.15}]] [grid [expr {$top + 0.715}]]
    set ::sides {0}
    rect nwell [grid [expr {$xr - 0.5}]] [grid [expr {$bottom - 0.5}]] [grid [expr {-$xr + 0.5}]] [grid [expr {$top + 0.5}]]

    # vdd straps, notched round the half cell's inner source
    set notches {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k < $columns} {incr k} {
            if {[lindex [dict get $roles $r,$k] 0] eq "xph2"} {
                lappend notches [list [vdd_end $r [lindex $centres $r]] [lindex $xs $k]]
            }
        }
    }
    foreach g $straps {
        set cuts {}
        foreach notch $notches {
            lassign $notch source x
            if {abs($source - $g) < $::source_gap} {lappend cuts [list $x [expr {$source > $g ? 1 : -1}]]}
        }
        set left [grid [expr {$xd - 0.13}]]
        set low [grid [expr {$g - $::source_gap / 2.0 - 0.115}]]
        set high [grid [expr {$g + $::source_gap / 2.0 + 0.115}]]
        foreach cut [lsort -real -index 0 $cuts] {
            lassign $cut x side
            set a [grid [expr {$x - 0.4}]]
            set b [grid [expr {$x + 0.4}]]
            rect m1 $left $low $a $high
            if {$side > 0} {
                rect m1 $a $low $b [grid [expr {$g + 0.3}]]
            } else {
                rect m1 $a [grid [expr {$g - 0.3}]] $b $high
            }
            set left $b
        }
        rect m1 $left $low [grid [expr {-$xd + 0.13}]] $high

        # strap to the vdd riser on each side
        set ::sides {0 1}
        via1 $x_outer $g v h
        hwire m2 $x_outer $::fixed(vdd) $g 0.26
        stack24 $::fixed(vdd) $g
        global_point vdd $::fixed(vdd) $g
        set ::sides {0}
    }

    # dummies: drain tied to source down their own length
    set ::sides {0 1}
    for {set r 0} {$r < $rows} {incr r} {
        set source [vdd_end $r [lindex $centres $r]]
        set drain [expr {2 * [lindex $centres $r] - $source}]
        foreach x $::dummy_xs {vwire m1 $x $source $drain 0.26}
    }
    set ::sides {0}

    # m1 shields tied to vdd between the unit columns, so that the bus tracks above couple to
    # vdd rather than to the vbp gate sheet below: a bit's bus moves when the bit is steered
    for {set r 0} {$r < $rows} {incr r} {
        set y [lindex $centres $r]
        set source [vdd_end $r $y]
        set drain [expr {2 * $y - $source}]
        set up [expr {$drain > $source ? 1 : -1}]
        set far [grid [expr {$drain - $up * 0.4}]]
        for {set k 0} {$k < $columns - 1} {incr k} {
            set x [grid [expr {([lindex $xs $k] + [lindex $xs $k+1]) / 2.0}]]
            set beside 0
            foreach j [list $k [expr {$k + 1}]] {
                if {[lindex [dict get $roles $r,$j] 0] eq "xph2"} {set beside 1}
            }
            if {!$beside} {vwire m1 $x $source $far 0.26}
        }
    }

    # bus tracks over the gates, and a stub from each unit to its own group's track
    for {set r 0} {$r < $rows} {incr r} {
        set y [lindex $centres $r]
        set source [vdd_end $r $y]
        set drain [expr {2 * $y - $source}]
        set up [expr {$drain > $source ? 1 : -1}]
        set members {}
        for {set k 0} {$k < $columns} {incr k} {
            lassign [dict get $roles $r,$k] role pump
            set x [lindex $xs $k]
            switch $role {
                hole continue
                xph1 {set links [list [list halfmid_$pump $drain]]}
                xph2 {set links [list [list halfmid_$pump $source] [list bith_$pump $drain]]}
                default {set links [list [list ${role}_$pump $drain]]}
            }
            foreach link $links {
                lassign $link net from
                dict lappend members $net $x
                set j [lsearch -exact $::bus_nets $net]
                set track [grid [expr {$source + $up * (0.6 + 0.52 * $j)}]]
                vwire m1 $x $from $track 0.26
                via1 $x $track v h
            }
        }
        dict for {net list} $members {
            set j [lsearch -exact $::bus_nets $net]
            set track [grid [expr {$source + $up * (0.6 + 0.52 * $j)}]]
            set main [regsub {_[mr]$} $net _m]
            set riser $::fixed($main)
            if {[string match *_m $net]} {
                hwire m2 $riser [expr {[tcl::mathfunc::max {*}$list] + 0.18}] $track 0.26
                set ::sides {0}
            } else {
                hwire m2 [expr {[tcl::mathfunc::min {*}$list] - 0.18}] [expr {-$riser}] $track 0.26
                set ::sides {1}
            }
            stack24 $riser $track
            set ::sides {0}
            global_point $main $riser $track
        }
    }
    set ::array_top [expr {$top + 0.8}]
}

# ---------------------------------------------------------------- rows of devices

# Lay one row out from x, left to right: returns its items, pins and height above the base
proc layout_row {kind entries x {down 0}} {
    set items {}
    set pins {}
    set top 0.5
    set bottom 0.0
    set tap [expr {$kind in {p s} ? "ntap" : "ptap"}]
    set tie [expr {$kind in {p s} ? "vdd" : "vss"}]
    set since_tap 100.0
    set cursor $x
    foreach entry [concat $entries [list end]] {
        # a well or substrate tie at both ends and every 12 um
        if {$kind ne "c" && ($since_tap > 12.0 || $entry eq "end")} {
            set tx [grid [expr {$cursor + 0.35}]]
            lappend items [dict create kind $tap x $tx y 0.21]
            lappend pins [list $tie $tx 0.21 m2]
            set cursor [expr {$tx + 0.45}]
            set since_tap 0.0
        }
        if {$entry eq "end"} break
        if {[llength $entry] > 1} {set device $entry} else {set device [row_device $entry]}
        set cell [dict get $device cell]
        set info $::cell_info($cell)
        switch [dict get $device kind] {
            mos {
                set xs [dict get $info contacts]
                set origin_x [grid [expr {$cursor + 0.7 - [lindex $xs 0]}]]
                set origin_y [grid [expr {-[dict get $info bottom]}]]
                set middle [grid [expr {$origin_y + ([dict get $info bottom] + [dict get $info top]) / 2.0}]]
                set nets [dict get $device nets]
                foreach cx $xs net $nets {
                    lappend pins [list [full $net] [grid [expr {$origin_x + $cx}]] $middle m2]
                }
                set strap [grid [expr {$origin_y + [dict get $info top_row]}]]
                set low [dict get $info bottom_row]
                if {$low ne ""} {set low [grid [expr {$origin_y + $low}]]}
                set ends 0
                if {[dict exists $device dummies]} {set ends [dict get $device dummies]}
                if {$ends} {
                    # end fingers' gates on their outer contact's net; the strap joins the rest
                    set nf [expr {[llength $xs] - 1}]
                    set half [expr {[dict get $info l] / 2.0 - 0.02}]
                    set centres {}
                    for {set i 0} {$i < $nf} {incr i} {
                        lappend centres [grid [expr {$origin_x + ([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]]
                    }
                    for {set i 0} {$i < $nf} {incr i} {
                        if {$i < $ends} {
                            lappend pins [list [full [lindex $nets 0]] [lindex $centres $i] $strap m2]
                        } elseif {$i >= $nf - $ends} {
                            lappend pins [list [full [lindex $nets end]] [lindex $centres $i] $strap m2]
                        }
                    }
                    lappend pins [list [full [dict get $device gate]] [lindex $centres $ends] $strap m2]
                    set side ""
                    set from [grid [expr {[lindex $centres $ends] - $half}]]
                    set to [grid [expr {[lindex $centres end-$ends] + $half}]]
                } else {
                    set side [grid [expr {$origin_x + [lindex $xs 0] - 0.55}]]
                    lappend pins [list [full [dict get $device gate]] $side $strap m2]
                    set from [grid [expr {$side - 0.115}]]
                    set to [grid [expr {$origin_x + [lindex $xs end]}]]
                }
                lappend items [dict create kind mos cell $cell x $origin_x y $origin_y \
                    side $side from $from to $to strap $strap low $low \
                    end [grid [expr {$origin_x + [lindex $xs end]}]] \
                    type [dict get $info type] w [dict get $info w]]
                set top [expr {max($top, $strap + 0.3)}]
                if {$low ne ""} {set bottom [expr {min($bottom, $low - 0.3)}]}
                set cursor [expr {$origin_x + [lindex $xs end] + 0.45}]
            }
            res {
                set half [dict get $info half_length]
                set origin_x [grid [expr {$cursor + 1.5 + $half}]]
                set origin_y 0.35
                foreach end [dict get $info ends] net [dict get $device nets] {
                    lappend pins [list [full $net] [grid [expr {$origin_x + $end}]] $origin_y m2]
                }
                lappend items [dict create kind res cell $cell x $origin_x y $origin_y]
                set top [expr {max($top, 1.0)}]
                set cursor [expr {$origin_x + $half + 1.5}]
            }
            cap {
                lassign [dict get $info outline] ox1 oy1 ox2 oy2
                set origin_x [grid [expr {$cursor + 1.0 - $ox1}]]
                set origin_y [grid [expr {-$oy1}]]
                lassign [dict get $info top_plate] tx1 ty1 tx2 ty2
                lassign [dict get $info bottom_plate] bx1 by1 bx2 by2
                lassign [dict get $device nets] upper lower
                if {$kind eq "c" || $down} {
                    set plate_y [expr {$origin_y + $ty1}]
                    set strip_y [expr {$origin_y + $by1 - 0.08}]
                } else {
                    set plate_y [expr {$origin_y + $ty2}]
                    set strip_y [expr {$origin_y + $by2 + 0.08}]
                }
                lappend pins [list [full $upper] [grid [expr {$origin_x + ($tx1 + $tx2) / 2.0}]] [grid $plate_y] m4]
                lappend pins [list [full $lower] [grid [expr {$origin_x + ($bx1 + $bx2) / 2.0}]] [grid $strip_y] m4]
                lappend items [dict create kind cap cell $cell x $origin_x y $origin_y \
                    left [grid [expr {$origin_x + $ox1}]] right [grid [expr {$origin_x + $ox2}]]]
                set top [expr {max($top, $origin_y + $oy2 + ($kind eq "c" || $down ? 0.0 : 1.0))}]
                set cursor [expr {$origin_x + $ox2 + 1.0}]
            }
        }
        set since_tap [expr {$since_tap + $cursor - $x}]
        set x $cursor
    }

    # a tie strip under the whole row, joined to every tap
    if {$kind in {n p s}} {
        set taps {}
        foreach item $items {
            if {[dict get $item kind] eq $tap} {lappend taps [dict get $item x]}
        }
        lappend items [dict create kind strip tap $tap x 0.0 y -0.9 taps $taps]
        set bottom [expr {min($bottom, -1.3)}]
    }
    return [dict create kind $kind items $items pins $pins top $top bottom $bottom right $cursor]
}

# Caps stacked over the unit array between x = left and x = right, the first at the bottom
# against left, the others against right, so that their stubs drop beside the ones below
proc layout_stack {entries left right} {
    set items {}
    set pins {}
    set y 0.0
    set lowest_right $right
    set index 0
    foreach entry $entries {
        set device [row_device $entry]
        set info $::cell_info([dict get $device cell])
        lassign [dict get $info outline] ox1 oy1 ox2 oy2
        lassign [dict get $info top_plate] tx1 ty1 tx2 ty2
        lassign [dict get $info bottom_plate] bx1 by1 bx2 by2
        if {$index == 0} {
            set origin_x [grid [expr {$left - $ox1}]]
            set lowest_right [expr {$origin_x + $ox2}]
            set plate_x [grid [expr {$origin_x + ($tx1 + $tx2) / 2.0}]]
        } else {
            set origin_x [grid [expr {$right - $ox2}]]
            set plate_x [grid [expr {$origin_x + $tx2 - 0.3}]]
            if {$plate_x - 0.17 < $lowest_right + 1.5} {error "caps $entries do not stack in [expr {$right - $left}] um"}
        }
        set origin_y [grid [expr {$y - $oy1}]]
        lassign [dict get $device nets] upper lower
        lappend pins [list [full $upper] $plate_x [grid [expr {$origin_y + $ty1}]] m4]
        lappend pins [list [full $lower] [grid [expr {$origin_x + ($bx1 + $bx2) / 2.0}]] \
            [grid [expr {$origin_y + $by1 - 0.08}]] m4]
        lappend items [dict create kind cap cell [dict get $device cell] x $origin_x y $origin_y \
            left [grid [expr {$origin_x + $ox1}]] right [grid [expr {$origin_x + $ox2}]]]
        set y [expr {$origin_y + $oy2 + 2.0}]
        incr index
    }
    return [dict create kind b items $items pins $pins top [expr {$y - 2.0}] bottom 0.0 right $right]
}

# Draw a laid-out row with its base at y
proc draw_row {row base} {
    set kind [dict get $row kind]
    set left 1e9
    set right -1e9
    set high -1e9
    foreach item [dict get $row items] {
        set x [dict get $item x]
        set y [grid [expr {$base + [dict get $item y]}]]
        switch [dict get $item kind] {
            mos {
                place [dict get $item cell] $x $y
                set side [dict get $item side]
                set strap [grid [expr {$base + [dict get $item strap]}]]
                set end [dict get $item end]
                set low [dict get $item low]
                set from [dict get $item from]
                set to [dict get $item to]
                hwire m1 $from $to $strap 0.23
                set bar_low $strap
                if {$low ne ""} {
                    set low [grid [expr {$base + $low}]]
                    hwire m1 $from $to $low 0.23
                    set bar_low $low
                }
                if {$side ne ""} {
                    vwire m1 $side [grid [expr {$bar_low - 0.115}]] [grid [expr {$strap + 0.115}]] 0.23
                }
                set left [expr {min($left, $from - 0.3)}]
                set right [expr {max($right, $end + 0.3)}]
                if {[dict get $item type] in {pfet plvt}} {
                    set high [expr {max($high, $base + [dict get $item w])}]
                }
            }
            ntap - ptap {
                set diffusion [expr {[dict get $item kind] eq "ntap" ? "nsd" : "psd"}]
                set contact [expr {[dict get $item kind] eq "ntap" ? "nsc" : "psc"}]
                pad $diffusion $x $y 0.205 0.205
                pad $contact $x $y 0.085 0.085
                pad li $x $y 0.085 0.165
                mcon $x $y
                set left [expr {min($left, $x - 0.4)}]
                set right [expr {max($right, $x + 0.4)}]
            }
            strip {
                set taps [dict get $item taps]
                set x1 [lindex $taps 0]
                set x2 [lindex $taps end]
                set n [expr {[dict get $item tap] eq "ntap"}]
                rect [expr {$n ? "nsd" : "psd"}] [grid [expr {$x1 - 0.205}]] [grid [expr {$y - 0.145}]] \
                    [grid [expr {$x2 + 0.205}]] [grid [expr {$y + 0.145}]]
                foreach layer [list [expr {$n ? "nsc" : "psc"}] mcon] {
                    rect $layer [grid [expr {$x1 + 0.3}]] [grid [expr {$y - 0.085}]] \
                        [grid [expr {$x2 - 0.3}]] [grid [expr {$y + 0.085}]]
                }
                rect li [grid [expr {$x1 + 0.2}]] [grid [expr {$y - 0.085}]] [grid [expr {$x2 - 0.2}]] [grid [expr {$y + 0.085}]]
                rect m1 [grid [expr {$x1 - 0.145}]] [grid [expr {$y - 0.115}]] [grid [expr {$x2 + 0.145}]] [grid [expr {$y + 0.115}]]
                foreach tx $taps {vwire m1 $tx $y [grid [expr {$base + 0.21}]] 0.23}
            }
            res {
                place [dict get $item cell] $x $y 90
            }
            cap {
                place [dict get $item cell] $x $y
            }
        }
    }
    if {$kind in {p s}} {
        rect nwell [grid [expr {$left - 0.2}]] [grid [expr {$base - 1.3}]] \
            [grid [expr {$right + 0.2}]] [grid [expr {max($high, $base + 0.42) + 0.6}]]
    }
}

# ---------------------------------------------------------------- channel routing

# Tracks by the left-edge rule, after the nets of first, which take a track each in that
# order. A pair {low high} in below puts net low on a lower track than net high, where a stub
# from the row under the channel meets one from the row over it.
# Returns net -> track index, and the number of tracks.
proc assign_tracks {spans {first {}} {below {}}} {
    set order [lsort -real -index 1 $spans]
    set tracks {}
    set count 0
    foreach net $first {
        set i [lsearch -exact -index 0 $order $net]
        if {$i < 0} continue
        dict set tracks $net $count
        incr count
        set order [lreplace $order $i $i]
    }
    while {[llength $order]} {
        set end -1e9
        set rest {}
        foreach span $order {
            lassign $span net a b
            set ready 1
            foreach pair $below {
                lassign $pair low high
                if {$high eq $net && ![dict exists $tracks $low]} {set ready 0; break}
                if {$high eq $net && [dict get $tracks $low] >= $count} {set ready 0; break}
            }
            if {$ready && $a >= $end + 0.35} {
                dict set tracks $net $count
                set end $b
            } else {
                lappend rest $span
            }
        }
        if {[llength $rest] == [llength $order]} {error "stubs cross in a channel: [lmap span $rest {lindex $span 0}]"}
        set order $rest
        incr count
    }
    return [list $tracks $count]
}

# Stubs that would meet: a pin under the channel and one over it, on different nets, too close
proc stub_constraints {lower_pins upper_pins} {
    set below {}
    foreach low $lower_pins {
        lassign $low net x - kind
        if {$kind ne "m2"} continue
        foreach high $upper_pins {
            lassign $high other ox - okind
            if {$okind ne "m2" || $other eq $net} continue
            if {abs($ox - $x) < 0.45} {lappend below [list $net $other]}
        }
    }
    return [lsort -unique $below]
}

# x of a net's m4 vertical(s) as seen from a block: side blocks see the main side only
proc global_xs {net full_width} {
    set net [regsub {~.*} $net ""]
    set main [regsub {_r$} $net _m]
    if {[info exists ::fixed($main)]} {
        set x $::fixed($main)
    } elseif {[info exists ::global_x($main)]} {
        set x $::global_x($main)
    } else {
        return {}
    }
    if {!$full_width} {return [list $x]}
    if {[lsearch -exact $::shared $net] >= 0} {return [list $x [expr {-$x}]]}
    if {[string match *_r $net]} {return [list [expr {-$x}]]}
    return [list $x]
}

# Spans of each net in a channel, from its pins and its verticals
proc channel_spans {pins full_width extra} {
    set xs [dict create]
    foreach pin $pins {
        lassign $pin net x
        dict lappend xs $net $x
    }
    foreach net $extra {dict set xs $net {}}
    set spans {}
    dict for {net list} $xs {
        set all [concat $list [global_xs $net $full_width]]
        if {[llength $all] == 0} {error "net $net has nothing to join in its channel"}
        set a [expr {[tcl::mathfunc::min {*}$all] - 0.21}]
        set b [expr {[tcl::mathfunc::max {*}$all] + 0.71}]
        if {$b - $a < 1.2} {
            set mid [expr {($a + $b) / 2.0}]
            set a [expr {$mid - 0.6}]
            set b [expr {$mid + 0.6}]
        }
        lappend spans [list $net [grid $a] [grid $b]]
    }
    return $spans
}

# A spot for a net's label on its track, midway along the longest stretch free of vias
proc label_spot {pins net full_width a b} {
    set xs [list [expr {$a + 0.21}] [expr {$b - 0.71}]]
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
    }
    lappend xs {*}[global_xs $net $full_width]
    set xs [lsort -real $xs]
    set best [expr {($a + $b) / 2.0}]
    set widest 0.0
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left > $widest} {
            set widest [expr {$right - $left}]
            set best [expr {($left + $right) / 2.0}]
        }
    }
    if {$widest < 0.9} {set best [expr {$b - 0.25}]}
    return [grid $best]
}

# Draw a channel whose first track lies at y0, stepping by dy
proc draw_channel {pins spans tracks y0 dy full_width} {
    foreach span $spans {
        lassign $span net a b
        set y [grid [expr {$y0 + $dy * [dict get $tracks $net]}]]
        set track($net) $y
        hwire m3 $a $b $y 0.34
        foreach x [global_xs $net $full_width] {
            via3 $x $y h v
            set main [regsub {_r$} [regsub {~.*} $net ""] _m]
            global_point $main [expr {-abs($x)}] $y
        }
        set common [expr {[lsearch -exact $::shared $net] >= 0}]
        if {[string match *~* $net]} {
            # a shield track carries no label of its own
        } elseif {[lsearch -exact $::ports $net] < 0 || [info exists ::labelled($net)] || $common != $full_width} {
            set saved $::ports
            set ::ports {}
            label_net $net m3 [label_spot $pins $net $full_width $a $b] $y
            set ::ports $saved
        } else {
            label_net $net m3 [label_spot $pins $net $full_width $a $b] $y
        }
    }
    foreach pin $pins {
        lassign $pin net x y kind
        set ty $track($net)
        if {$kind eq "m2"} {
            via1 $x $y v v
            vwire m2 $x $y $ty 0.28
            via2 $x $ty v h
        } else {
            set into [expr {$ty < $y ? 0.2 : -0.2}]
            vwire m4 $x [grid [expr {$y + $into}]] $ty 0.34
            via3 $x $ty h v
        }
    }
}

# ---------------------------------------------------------------- floorplan

cellname create cp_core
load cp_core
riser_positions
set column_right [grid [expr {$corridor_left - 1.0}]]
set column_left [grid [expr {$column_right - $column_width}]]

# sink rows: pairs of fingers sharing a drain, ABBA by pump, swapped row to row, a dummy at each end
set sink_fingers [expr {2 * [size xnsink m]}]
if {$sink_fingers % 8} {error "the sink array takes its fingers eight to a row"}
set sink_cell [mos_cell nfet [size xnsink w] [size xnsink l] 10]
set blocks {}
for {set i 0} {$i < $sink_fingers / 8} {incr i} {
    lassign [expr {$i % 2 ? {r m} : {m r}}] a b
    set nets [list vss vss sn_$a vss sn_$b vss sn_$b vss sn_$a vss vss]
    set device [dict create name sink$i kind mos cell $sink_cell nets $nets gate vbn dummies 1]
    set row [layout_row n [list $device] 0.0]
    set row [layout_row n [list $device] [grid [expr {-[dict get $row right] / 2.0}]]]
    lappend blocks [dict create full 1 lower $row upper "" beside ""]
}
set cross [expr {[llength $blocks] - 1}]

# The cross channel carries the bias lines between supply tracks, away from the code lines:
# 10 fF from a code line onto vbn moved a code step by 0.5 % for 100 ns.
set bias_lines {vbn vbnc vbpc vbp}
set shields {vss~1 vss~2 vdd~1 vdd~2}
set cross_order {vss vbn vss~1 vbnc vss~2 vbpc vdd vbp vdd~1 sn_m sn_r vdd~2}

# pump rows, main side
set stack_left [grid [expr {$fixed(halfmid_m) + 1.5}]]
foreach {kind entries} $rows {
    set down [string match *^ $kind]
    set kind [string trimright $kind ^]
    if {$kind eq "b"} {
        set last [lindex $blocks end]
        dict set last beside [layout_stack $entries $stack_left -0.7]
        lset blocks end $last
        continue
    }
    set row [layout_row $kind $entries $column_left $down]
    set limit [expr {$kind eq "c" ? -1.0 : $column_right}]
    if {[dict get $row right] > $limit} {
        error "row $entries reaches x = [dict get $row right], past $limit"
    }
    if {$down} {
        set last [lindex $blocks end]
        dict set last upper $row
        lset blocks end $last
    } elseif {$kind eq "c"} {
        lappend blocks [dict create full 0 lower "" upper $row beside ""]
    } else {
        lappend blocks [dict create full 0 lower $row upper "" beside ""]
    }
}

# Rows of a block, each with the side of the channel that it lies on
proc block_rows {block} {
    set rows {}
    foreach key {lower upper beside} {
        if {[dict get $block $key] ne ""} {lappend rows $key [dict get $block $key]}
    }
    return $rows
}

proc block_pins {block} {
    set pins {}
    foreach {key row} [block_rows $block] {lappend pins {*}[dict get $row pins]}
    return $pins
}

# ---------------------------------------------------------------- vertical lines

# blocks that use each net, by its main-side name
set users [dict create]
set index 0
foreach block $blocks {
    foreach pin [block_pins $block] {
        set main [regsub {_r$} [lindex $pin 0] _m]
        dict lappend users $main $index
        if {![dict get $block full]} {dict lappend preferred $main [lindex $pin 1]}
    }
    incr index
}
set side_users [dict create]
dict for {net list} $users {
    foreach i $list {
        if {![dict get [lindex $blocks $i] full]} {dict set side_users $net 1}
    }
}
foreach net $shared {
    if {[dict exists $side_users $net] || [info exists fixed($net)]} {dict lappend users $net $cross}
}

# m4 verticals keep clear of the cap stubs in a channel where they end, and of the caps they pass
set stubs [dict create]
set plates [dict create lower {} upper {}]
set index 0
foreach block $blocks {
    foreach pin [block_pins $block] {
        if {[lindex $pin 3] eq "m4"} {
            set x [lindex $pin 1]
            dict lappend stubs $index [list [expr {$x - 0.75}] [expr {$x + 0.75}]]
        }
    }
    foreach {key row} [block_rows $block] {
        foreach item [dict get $row items] {
            if {[dict get $item kind] eq "cap"} {
                dict set plates $key $index [concat [expr {[dict exists $plates $key $index] ? [dict get $plates $key $index] : {}}] \
                    [list [list [expr {[dict get $item left] - 0.8}] [expr {[dict get $item right] + 0.8}]]]]
            }
        }
    }
    incr index
}

set slots {}
for {set x [expr {$column_right - 0.4}]} {$x > $column_left + 0.4} {set x [expr {$x - $global_pitch}]} {
    lappend slots [grid $x]
}
set taken {}
set wanted {}
dict for {net list} $users {
    set list [lsort -unique -integer $list]
    if {[llength $list] < 2 || [info exists fixed($net)]} continue
    set low [lindex $list 0]
    set high [lindex $list end]
    set centre $column_right
    if {[dict exists $preferred $net]} {
        set centre [expr {[tcl::mathop::+ {*}[dict get $preferred $net]] / [llength [dict get $preferred $net]]}]
    }
    lappend wanted [list $net $low $high $centre]
}
set ordered {}
foreach want [lsort -real -index 3 $wanted] {
    if {[lindex $want 0] in $bias_lines} {set ordered [linsert $ordered 0 $want]} else {lappend ordered $want}
}
foreach want $ordered {
    lassign $want net low high centre
    set choice ""
    foreach x [lsort -command [list apply {{c a b} {
        expr {abs($a - $c) < abs($b - $c) ? -1 : 1}}} $centre] $slots] {
        set free 1
        foreach other $taken {
            lassign $other ox olow ohigh
            if {$ox == $x && $olow <= $high && $low <= $ohigh} {set free 0; break}
        }
        for {set i $low} {$free && $i <= $high} {incr i} {
            set ranges {}
            if {[dict exists $stubs $i]} {lappend ranges {*}[dict get $stubs $i]}
            if {$i > $low && [dict exists $plates lower $i]} {lappend ranges {*}[dict get $plates lower $i]}
            if {$i < $high && [dict exists $plates upper $i]} {lappend ranges {*}[dict get $plates upper $i]}
            foreach range $ranges {
                lassign $range a b
                if {$x > $a && $x < $b} {set free 0; break}
            }
        }
        if {$free} {set choice $x; break}
    }
    if {$choice eq ""} {error "no room for the vertical of $net"}
    set global_x($net) $choice
    lappend taken [list $choice $low $high]
    if {$net in $bias_lines} {
        foreach step {-1 1} {
            lappend taken [list [grid [expr {$choice + $step * $global_pitch}]] $low $high]
        }
    }
}

# ---------------------------------------------------------------- blocks, bottom to top

set y 0.0
set index 0
set ring_bottom -1.0
foreach block $blocks {
    set full_width [dict get $block full]
    set lower [dict get $block lower]
    set upper [dict get $block upper]
    set sides [expr {$full_width ? {0} : {0 1}}]
    set kinds {}
    foreach {key row} [block_rows $block] {lappend kinds [dict get $row kind]}

    # the unit array sits beside the first pump rows; the switch rows go above it
    if {$index == $cross + 1} {
        set ring_top [grid [expr {$y + 0.6}]]
        set y [grid [expr {$ring_top + 1.5}]]
        draw_unit_array [grid [expr {$y + 1.5}]]
        set sides {0 1}
    }
    if {"s" in $kinds && $y < $array_top + 1.0} {set y [grid [expr {$array_top + 1.0}]]}

    set extra {}
    set first {}
    if {$index == $cross} {
        foreach net $shared {
            if {[dict exists $side_users $net] || [info exists fixed($net)]} {lappend extra $net}
        }
        lappend extra {*}$shields
        set first $cross_order
    }
    set spans [channel_spans [block_pins $block] $full_width $extra]
    set below {}
    if {$lower ne "" && $upper ne ""} {
        set below [stub_constraints [dict get $lower pins] [dict get $upper pins]]
    }
    lassign [assign_tracks $spans $first $below] tracks count
    set height [expr {$count * $track_pitch}]

    # lower row, channel, upper row; caps keep 1.34 um from unrelated m3
    if {$lower ne ""} {
        set base(lower) [grid [expr {$y - [dict get $lower bottom] + 0.6}]]
        set start [expr {$base(lower) + [dict get $lower top] + 0.5}]
    } else {
        set start [expr {$y + 0.5}]
    }
    set first [grid [expr {$start + $track_pitch / 2.0}]]
    set end [expr {$start + $height}]
    set beside [dict get $block beside]
    if {$beside ne ""} {
        set base(beside) [grid [expr {$end + 1.6}]]
        set top_of_stack [expr {$base(beside) + [dict get $beside top]}]
    }
    if {$upper ne ""} {
        set capped [expr {[lsearch -exact -index 3 [dict get $upper pins] m4] >= 0}]
        set base(upper) [grid [expr {$end + ($capped ? 1.6 : 0.6) - [dict get $upper bottom]}]]
        set y [grid [expr {$base(upper) + [dict get $upper top] + ($capped ? 1.5 : 0.5)}]]
    } else {
        set y [grid [expr {$end + 0.4}]]
    }
    set placed {}
    foreach {key row} [block_rows $block] {
        draw_row $row $base($key)
        foreach pin [dict get $row pins] {
            lassign $pin net x dy kind
            lappend placed [list $net $x [grid [expr {$base($key) + $dy}]] $kind]
        }
    }
    draw_channel $placed $spans $tracks $first $track_pitch $full_width
    incr index
}

# ---------------------------------------------------------------- substrate ring round the sink rows

set sides {0}
set ring_left [grid [expr {$column_left - 1.5}]]
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom [expr {-$ring_left}] [grid [expr {$ring_bottom + 0.29}]] \
    $ring_left [grid [expr {$ring_top - 0.29}]] [expr {-$ring_left}] $ring_top \
    $ring_left $ring_bottom [grid [expr {$ring_left + 0.29}]] $ring_top \
    [grid [expr {-$ring_left - 0.29}]] $ring_bottom [expr {-$ring_left}] $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    set inset_x [expr {$x2 - $x1 > 1.0 ? 0.5 : 0.06}]
    set inset_y [expr {$y2 - $y1 > 1.0 ? 0.5 : 0.06}]
    set cx1 [grid [expr {$x1 + $inset_x}]]
    set cy1 [grid [expr {$y1 + $inset_y}]]
    set cx2 [grid [expr {$x2 - $inset_x}]]
    set cy2 [grid [expr {$y2 - $inset_y}]]
    rect psc $cx1 $cy1 $cx2 $cy2
    rect li [grid [expr {$x1 + 0.06}]] [grid [expr {$y1 + 0.06}]] [grid [expr {$x2 - 0.06}]] [grid [expr {$y2 - 0.06}]]
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect m1 $x1 $y1 $x2 $y2
}
set sides {0 1}
set ring_middle [grid [expr {$ring_top - 0.145}]]
via1 $global_x(vss) $ring_middle h v
stack24 $global_x(vss) $ring_middle
global_point vss $global_x(vss) $ring_middle

# ---------------------------------------------------------------- m4 verticals

set sides {0 1}
foreach net [array names global_points] {
    set ys {}
    foreach point $global_points($net) {lappend ys [lindex $point 1]}
    set x [lindex $global_points($net) 0 0]
    vwire m4 $x [grid [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]] \
        [grid [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]] 0.34
}

# ---------------------------------------------------------------- output

foreach port $ports {
    if {![info exists labelled($port)]} {error "port $port has no label"}
}
select top cell
puts "cp_core: [lmap v [box values] {expr {$v / 200.0}}] um"
writeall force {*}[lsearch -all -inline [cellname list allcells] cp_core*]
gds write cp_core
puts "cp_core written to [pwd]"
quit -noprompt
