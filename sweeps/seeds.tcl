#!/usr/bin/env tclsh
# Macro figures over mismatch seeds

# A plain decimal number, so nan and inf are refused
proc is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# Read one macro run's log: trimmed and best code, residual and its signed current
proc seed_figures {log} {
    if {![file exists $log]} {
        error "$log: no such log"
    }
    set file [open $log r]
    set text [read $file]
    close $file

    set figures {}
    foreach name {trim_code best_code code_error residual_pct} {
        set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $values] == 0} {
            error "$log: $name was not printed"
        }
        set value [lindex $values end]
        if {![is_number $value]} {
            error "$log: $name is '$value'"
        }
        dict set figures $name $value
    }

    # The residual's sign comes from the last of the settling reads, which is the one kept.
    set reads [regexp -all -inline -line {^residual_read\s*=\s*(\S+)} $text]
    if {[llength $reads] == 0} {
        error "$log: no residual read"
    }
    set current [lindex $reads end]
    if {![is_number $current]} {
        error "$log: residual read is '$current'"
    }
    set magnitude [expr {100.0 * abs($current) / 20e-6}]
    if {abs($magnitude - [dict get $figures residual_pct]) > 0.001 + 0.001 * $magnitude} {
        error "$log: the last residual read gives $magnitude %, not [dict get $figures residual_pct] %"
    }
    dict set figures residual_signed_pct [expr {100.0 * $current / 20e-6}]
    dict set figures code_offset [expr {[dict get $figures trim_code] - [dict get $figures best_code]}]
    if {abs(abs([dict get $figures code_offset]) - [dict get $figures code_error]) > 1e-6} {
        error "$log: code_error [dict get $figures code_error] disagrees with the codes"
    }
    return $figures
}

# Mean, sample sigma and the value of largest magnitude, with its sign
proc seed_statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values"
    }
    set sum 0.0
    set worst [lindex $values 0]
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    return [list $mean $sigma $worst]
}

# Summarise the sample folders of one signoff sim of the macro bench
proc seed_summary {folder} {
    set logs [glob -nocomplain -directory $folder -types f */run.log]
    set samples {}
    foreach log $logs {
        if {[regexp {_sample_(\d+)$} [file tail [file dirname $log]] -> number]} {
            lappend samples [list $number $log]
        }
    }
    if {[llength $samples] == 0} {
        error "$folder: no sample runs"
    }
    set samples [lsort -integer -index 0 $samples]

    set rows {}
    set residuals {}
    set signed {}
    set offsets {}
    foreach sample $samples {
        lassign $sample number log
        set figures [seed_figures $log]
        lappend rows [list $number [expr {round([dict get $figures trim_code])}] [expr {round([dict get $figures best_code])}] \
            [dict get $figures residual_signed_pct]]
        lappend residuals [dict get $figures residual_pct]
        lappend signed [dict get $figures residual_signed_pct]
        lappend offsets [dict get $figures code_offset]
    }

    lassign [seed_statistics $residuals] mean sigma worst
    lassign [seed_statistics $signed] signed_mean signed_sigma signed_worst
    lassign [seed_statistics $offsets] offset_mean offset_sigma offset_worst
    set summary [dict create \
        seeds [llength $samples] \
        residual_mean_pct $mean \
        residual_sigma_pct $sigma \
        residual_worst_pct $worst \
        residual_3sigma_pct [expr {$mean + 3 * $sigma}] \
        residual_signed_mean_pct $signed_mean \
        residual_signed_sigma_pct $signed_sigma \
        residual_signed_worst_pct $signed_worst \
        code_offset_mean $offset_mean \
        code_offset_sigma $offset_sigma \
        code_offset_worst $offset_worst \
        code_error_worst [expr {abs($offset_worst)}]]
    return [list $summary $rows]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sweeps/seeds.tcl FOLDER (the macro bench's run folders)"
        exit 2
    }
    puts "seeds: reading [lindex $argv 0]"
    if {[catch {seed_summary [lindex $argv 0]} result]} {
        puts stderr "seeds: $result"
        exit 1
    }
    lassign $result summary rows
    puts "sample trim_code best_code residual_signed_pct"
    foreach row $rows {
        puts [format "%6d %9d %9d %+19.3f" {*}$row]
    }
    dict for {name value} $summary {
        puts "$name = [format %.4g $value]"
    }
}
