# In-band SNDR of a modulator's bitstream (the model bench, benches/model.tcl; make sndr).
# sndr::worst picks the lowest SNDR of a sweep of tones (the model bench's SNDR rows).
#
# Usage: tclsh benches/sndr.tcl FILE -bin K -osr R
#   FILE  one number a line (model/model_tb.sv writes +1 or -1 a clock), N lines, N a power
#         of two and at least 1024; blank lines are skipped; nothing else is allowed.
#   -bin  the tone's bin K: the tone has exactly K cycles in the N samples (coherent).
#   -osr  oversampling ratio R: the band is bins 0 .. N/(2R) (fB = fs/(2R)).
# Method: Hann window w[n] = 0.5 - 0.5 cos(2 pi n/N) (a coherent tone falls in bins K-1..K+1),
#   radix-2 FFT, power |X[k]|^2 per bin. Signal: bins K-2 .. K+2. Noise and distortion: every
#   other bin from 3 to N/(2R) (bins 0..2 hold DC and its window leakage; harmonics in band
#   count as distortion). Prints
#     sndr_db  = 10 log10(signal / (noise + distortion))
#     sig_dbfs = the tone's amplitude in dB of full scale (1.0): the Hann window leaves
#                |X|^2 = (A N/4)^2 (1 + 2/4) summed over the tone's three bins
#     nd_dbfs  = in-band noise and distortion power against a full-scale tone's power, dB
#     hd3_dbc  = the third harmonic (bins 3K-2 .. 3K+2, in band or not) against the tone, dB
# Exits 1, with the reason on stderr, on a missing or garbled file (a line that is not one
#   finite number), a length that is not a power of two of at least 1024, a tone bin that is
#   not inside the band with room for its five bins (3 + 2 <= K <= N/(2R) - 2), or no noise.

namespace eval sndr {}

# Samples of the file, a list of numbers.
proc sndr::read_samples {path} {
    if {![file readable $path]} { error "no such file or no readable file: $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set x {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        set w [string trim $line]
        if {$w eq ""} continue
        if {![string is double -strict $w] || [string match -nocase *nan* $w] || [string match -nocase *inf* $w]} {
            error "line $n of $path is not one number: $line"
        }
        lappend x $w
    }
    set len [llength $x]
    if {$len < 1024 || ($len & ($len - 1)) != 0} {
        error "$path holds $len samples: not a power of two of at least 1024"
    }
    return $x
}

# In-place radix-2 FFT of the lists named re and im (length a power of two).
proc sndr::fft {reName imName} {
    upvar 1 $reName re $imName im
    set n [llength $re]
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} { set j [expr {$j - $k}]; set k [expr {$k >> 1}] }
        set j [expr {$j + $k}]
    }
    set pi [expr {acos(-1.0)}]
    for {set len 2} {$len <= $n} {set len [expr {$len * 2}]} {
        set half [expr {$len / 2}]
        set wr {}; set wi {}
        for {set k 0} {$k < $half} {incr k} {
            lappend wr [expr {cos(-2.0 * $pi * $k / $len)}]
            lappend wi [expr {sin(-2.0 * $pi * $k / $len)}]
        }
        for {set s 0} {$s < $n} {incr s $len} {
            for {set k 0} {$k < $half} {incr k} {
                set a [expr {$s + $k}]
                set b [expr {$a + $half}]
                set c [lindex $wr $k]; set d [lindex $wi $k]
                set br [lindex $re $b]; set bi [lindex $im $b]
                set tr [expr {$c * $br - $d * $bi}]
                set ti [expr {$c * $bi + $d * $br}]
                set ar [lindex $re $a]; set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]; lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]; lset im $a [expr {$ai + $ti}]
            }
        }
    }
}

# Power |X[k]|^2 of every bin of the Hann-windowed record x (a list, length a power of two).
proc sndr::power {x} {
    set n [llength $x]
    set pi [expr {acos(-1.0)}]
    set re {}
    set im {}
    set i 0
    foreach v $x {
        lappend re [expr {$v * (0.5 - 0.5 * cos(2.0 * $pi * $i / $n))}]
        lappend im 0.0
        incr i
    }
    sndr::fft re im
    set p {}
    for {set k 0} {$k < $n} {incr k} { lappend p [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}] }
    return $p
}

proc sndr::check_bin {n k0 osr} {
    if {![string is integer -strict $k0] || ![string is integer -strict $osr] || $osr < 1} {
        error "bin $k0 and osr $osr must be whole numbers, osr at least 1"
    }
    set nb [expr {$n / (2 * $osr)}]
    if {$k0 < 5 || $k0 > $nb - 2} {
        error "tone bin $k0 is not inside the band of bins 3..$nb with room for its five bins"
    }
    return $nb
}

# {sndr_db sig_dbfs nd_dbfs} of the samples x for tone bin k0 and oversampling ratio osr.
proc sndr::measure {x k0 osr} {
    sndr::measure_power [sndr::power $x] $k0 $osr
}

# {sndr_db sig_dbfs nd_dbfs} from the bins' power pw (sndr::power of the record).
proc sndr::measure_power {pw k0 osr} {
    set n [llength $pw]
    set nb [sndr::check_bin $n $k0 $osr]
    set ps 0.0
    set pn 0.0
    for {set k 3} {$k <= $nb} {incr k} {
        set p [lindex $pw $k]
        if {abs($k - $k0) <= 2} { set ps [expr {$ps + $p}] } else { set pn [expr {$pn + $p}] }
    }
    if {$pn <= 0.0} { error "no in-band noise: SNDR is unbounded" }
    if {$ps <= 0.0} { error "no power in the tone's bins" }
    # a full-scale (1.0) coherent tone: (N/4)^2 * 1.5 over its three bins
    set pfs [expr {1.5 * ($n / 4.0) ** 2}]
    list [expr {10.0 * log10($ps / $pn)}] [expr {10.0 * log10($ps / $pfs)}] [expr {10.0 * log10($pn / $pfs)}]
}

# Third harmonic against the tone, dBc: the power in bins 3 K - 2 .. 3 K + 2 over the power in
# bins K - 2 .. K + 2 (Hann window). The third harmonic must lie below N/2; it may lie out of
# band (the tone then needs no band check here beyond its own bins). An empty harmonic (no
# power at all there) fails: the ratio would be minus infinity.
proc sndr::hd3 {x k0} {
    sndr::hd3_power [sndr::power $x] $k0
}

# The third harmonic against the tone, dBc, from the bins' power pw (sndr::power of the record).
proc sndr::hd3_power {pw k0} {
    set n [llength $pw]
    if {![string is integer -strict $k0] || $k0 < 5} { error "tone bin $k0 must be a whole number of at least 5" }
    if {3 * $k0 + 2 >= $n / 2} { error "the third harmonic of bin $k0 lies above N/2 = [expr {$n / 2}]" }
    set ps 0.0
    set ph 0.0
    for {set d -2} {$d <= 2} {incr d} {
        set ps [expr {$ps + [lindex $pw [expr {$k0 + $d}]]}]
        set ph [expr {$ph + [lindex $pw [expr {3 * $k0 + $d}]]}]
    }
    if {$ps <= 0.0} { error "no power in the tone's bins" }
    if {$ph <= 0.0} { error "no power in the third harmonic's bins" }
    expr {10.0 * log10($ph / $ps)}
}

# The worst tone of a sweep: tones is a list of {bin sndr_db} (any order); returns the lowest
# {bin sndr_db}, the first of equal ones. Errors: no tone, a bin given twice, or an SNDR that
# is not a finite number.
proc sndr::worst {tones} {
    if {[llength $tones] == 0} { error "no tone to judge" }
    set best ""
    set seen {}
    foreach tn $tones {
        if {[llength $tn] != 2} { error "tone {$tn} is not {bin sndr_db}" }
        lassign $tn k s
        if {![string is integer -strict $k]} { error "tone bin $k is not a whole number" }
        if {![string is double -strict $s] || [string match -nocase *nan* $s] || [string match -nocase *inf* $s]} {
            error "the SNDR of bin $k, $s, is not a finite number"
        }
        if {[lsearch -exact $seen $k] >= 0} { error "bin $k given twice" }
        lappend seen $k
        if {$best eq "" || $s < [lindex $best 1]} { set best [list $k $s] }
    }
    return $best
}

proc sndr::main {argv} {
    set usage "usage: tclsh benches/sndr.tcl FILE -bin K -osr R"
    if {[llength $argv] != 5} { puts stderr $usage; return 1 }
    set path [lindex $argv 0]
    set opts [lrange $argv 1 end]
    if {![dict exists $opts -bin] || ![dict exists $opts -osr]} { puts stderr $usage; return 1 }
    if {[catch {
        set pw [sndr::power [sndr::read_samples $path]]
        lassign [sndr::measure_power $pw [dict get $opts -bin] [dict get $opts -osr]] s sig nd
        set h [sndr::hd3_power $pw [dict get $opts -bin]]
    } res]} {
        puts stderr "sndr.tcl: $res"
        return 1
    }
    puts "sndr_db = [format %.3f $s]"
    puts "hd3_dbc = [format %.3f $h]"
    puts "sig_dbfs = [format %.3f $sig]"
    puts "nd_dbfs = [format %.3f $nd]"
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "sndr.tcl"} {
    exit [sndr::main $::argv]
}
