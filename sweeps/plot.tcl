#!/usr/bin/env tclsh
# Datasheet plots of the long sweeps
#
# gnuplot and a Python with matplotlib are not on the build machine, and ImageMagick's own SVG
# renderer draws none of the lines of ngspice's SVG hardcopy. The plots are therefore drawn here
# in ImageMagick's vector language (MVG) and rasterised by convert.

set width 640
set height 420
set left 70
set right 20
set top 40
set bottom 50

# Tick step of about a fifth of the span, from 1, 2 and 5 times a power of ten
proc tick_step {low high} {
    set span [expr {$high - $low}]
    if {$span <= 0} {
        set span 1.0
    }
    set raw [expr {$span / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} {
            return [expr {$factor * $power}]
        }
    }
}

# Draw one chart: series is a list of {label colour {x y x y ...} ?line width?}. Options may give
# xrange {low high step} and key (top, at the left, or bottom, in the middle).
proc plot_chart {path title xlabel ylabel series {options {}}} {
    global width height left right top bottom
    set xs {}
    set ys {}
    foreach line $series {
        foreach {x y} [lindex $line 2] {
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $xs] == 0} {
        error "$path: nothing to plot"
    }

    # round the ranges out to whole ticks
    set xlow [tcl::mathfunc::min {*}$xs]
    set xhigh [tcl::mathfunc::max {*}$xs]
    set ylow [tcl::mathfunc::min {*}$ys]
    set yhigh [tcl::mathfunc::max {*}$ys]
    if {[dict exists $options xrange]} {
        lassign [dict get $options xrange] xlow xhigh xstep
    } else {
        set xstep [tick_step $xlow $xhigh]
        set xlow [expr {$xstep * floor($xlow / $xstep + 1e-9)}]
        set xhigh [expr {$xstep * ceil($xhigh / $xstep - 1e-9)}]
    }
    set ystep [tick_step $ylow $yhigh]
    set ylow [expr {$ystep * floor($ylow / $ystep + 1e-9)}]
    set yhigh [expr {$ystep * ceil($yhigh / $ystep - 1e-9)}]
    if {$yhigh <= $ylow} {
        set yhigh [expr {$ylow + $ystep}]
    }
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set xscale [expr {$plot_width / ($xhigh - $xlow)}]
    set yscale [expr {$plot_height / ($yhigh - $ylow)}]

    set mvg {}
    lappend mvg "viewbox 0 0 $width $height" "fill white" "rectangle 0 0 $width $height"
    lappend mvg "font DejaVu-Sans" "font-size 13"

    # grid and tick labels
    for {set x $xlow} {$x <= $xhigh + $xstep / 2} {set x [expr {$x + $xstep}]} {
        set px [expr {$left + ($x - $xlow) * $xscale}]
        lappend mvg "stroke gray85" "stroke-width 1" "fill none"
        lappend mvg [format "line %.1f %d %.1f %d" $px $top $px [expr {$height - $bottom}]]
        lappend mvg "stroke none" "fill black" "text-anchor middle"
        lappend mvg [format "text %.1f %d '%s'" $px [expr {$height - $bottom + 16}] [format %g [expr {round($x / $xstep) * $xstep}]]]
    }
    for {set y $ylow} {$y <= $yhigh + $ystep / 2} {set y [expr {$y + $ystep}]} {
        set py [expr {$height - $bottom - ($y - $ylow) * $yscale}]
        lappend mvg "stroke gray85" "stroke-width 1" "fill none"
        lappend mvg [format "line %d %.1f %d %.1f" $left $py [expr {$width - $right}] $py]
        lappend mvg "stroke none" "fill black" "text-anchor end"
        lappend mvg [format "text %d %.1f '%s'" [expr {$left - 6}] [expr {$py + 4}] [format %g [expr {round($y / $ystep) * $ystep}]]]
    }

    # frame, title and axis labels
    lappend mvg "stroke black" "fill none"
    lappend mvg "rectangle $left $top [expr {$width - $right}] [expr {$height - $bottom}]"
    lappend mvg "stroke none" "fill black" "text-anchor middle" "font-size 14"
    lappend mvg "text [expr {$left + $plot_width / 2}] 22 '$title'"
    lappend mvg "text [expr {$left + $plot_width / 2}] [expr {$height - 12}] '$xlabel'"
    lappend mvg "push graphic-context" "translate 18 [expr {$top + $plot_height / 2}]" "rotate -90"
    lappend mvg "text 0 0 '$ylabel'" "pop graphic-context"

    # curves, with the key at the left
    set row 0
    set keytop [expr {$top + 16}]
    set keyleft [expr {$left + 10}]
    if {[dict exists $options key] && [dict get $options key] eq "bottom"} {
        set keytop [expr {$height - $bottom - 10 - 16 * ([llength $series] - 1)}]
        set keyleft [expr {$left + $plot_width * 0.4}]
    }
    lappend mvg "font-size 12"
    foreach line $series {
        lassign $line label colour points thickness
        if {$thickness eq ""} {
            set thickness 2
        }
        set coordinates {}
        foreach {x y} $points {
            lappend coordinates [format "%.1f,%.1f" [expr {$left + ($x - $xlow) * $xscale}] \
                [expr {$height - $bottom - ($y - $ylow) * $yscale}]]
        }
        lappend mvg "stroke $colour" "stroke-width $thickness" "fill none"
        lappend mvg "polyline [join $coordinates { }]"
        set keyy [expr {$keytop + 16 * $row}]
        lappend mvg "line $keyleft [expr {$keyy - 4}] [expr {$keyleft + 24}] [expr {$keyy - 4}]"
        lappend mvg "stroke none" "fill black" "text-anchor start"
        lappend mvg "text [expr {$keyleft + 30}] $keyy '$label'"
        incr row
    }

    set drawing "[file rootname $path].mvg"
    set file [open $drawing w]
    puts $file [join $mvg "\n"]
    close $file
    exec convert mvg:$drawing +dither -colors 16 $path
    file delete $drawing
    puts "plot: wrote $path ([file size $path] bytes)"
}

# Lines of a run log that start with a key, as lists of numbers
proc curve_lines {log key} {
    if {![file exists $log]} {
        error "$log: no such log"
    }
    set file [open $log r]
    set rows {}
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq $key} {
            lappend rows [lrange $line 1 end]
        }
    }
    close $file
    if {[llength $rows] == 0} {
        error "$log: no $key lines"
    }
    return $rows
}
