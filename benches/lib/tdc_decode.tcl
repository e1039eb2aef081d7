package provide tdc_decode 1.0

namespace eval tdc_decode {}

# equal lists of numbers
proc tdc_decode::check_lists {where args} {
    set length [llength [lindex $args 0]]
    if {$length == 0} {
        error "$where: no samples"
    }
    foreach list $args {
        if {[llength $list] != $length} {
            error "$where: lists of [llength $list] and $length samples"
        }
        foreach value $list {
            if {![string is double -strict $value]} {
                error "$where: \"$value\" is not a number"
            }
        }
    }
    return $length
}

# levels to bits
proc tdc_decode::bits {volts vdd} {
    check_lists bits $volts
    set result {}
    foreach volt $volts {
        if {$volt > 0.8 * $vdd} {
            lappend result 1
        } elseif {$volt < 0.2 * $vdd} {
            lappend result 0
        } else {
            error "bits: level $volt V is neither low nor high at vdd $vdd V"
        }
    }
    return $result
}

# thermometer count
proc tdc_decode::code {bits width} {
    if {[llength $bits] != $width} {
        error "code: [llength $bits] bits, expected $width"
    }
    set ones 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "code: bit \"$bit\" is not 0 or 1"
        }
        incr ones $bit
    }
    return $ones
}

# least-squares line as {slope intercept}
proc tdc_decode::line_fit {where xs ys} {
    set n [llength $xs]
    if {$n < 3} {
        error "$where: $n points to fit, need at least 3"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "$where: every point at one abscissa"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    if {$slope <= 0} {
        error "$where: code does not rise with error"
    }
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# step and offset against error
proc tdc_decode::fit_step {errors codes saturation} {
    check_lists fit_step $errors $codes
    set xs {}
    set ys {}
    foreach error $errors code $codes {
        if {$code > 0 && $code < $saturation} {
            lappend xs [expr {abs(double($error))}]
            lappend ys $code
        }
    }
    lassign [line_fit fit_step $xs $ys] slope offset
    return [list [expr {1.0 / $slope}] $offset]
}

# wrong signs beyond dead band
proc tdc_decode::sign_errors {errors signs deadband} {
    check_lists sign_errors $errors $signs
    set wrong 0
    foreach error $errors sign $signs {
        if {$sign ni {0 1}} {
            error "sign_errors: sign \"$sign\" is not 0 or 1"
        }
        if {abs($error) < $deadband} {
            continue
        }
        if {($error > 0) != $sign} {
            incr wrong
        }
    }
    return $wrong
}

# mid-rise decode
proc tdc_decode::decode {taps sign step} {
    if {![string is integer -strict $taps] || $taps < 0} {
        error "decode: taps \"$taps\" is not a count"
    }
    if {$sign ni {0 1}} {
        error "decode: sign \"$sign\" is not 0 or 1"
    }
    if {![string is double -strict $step] || $step <= 0} {
        error "decode: step \"$step\" is not positive"
    }
    return [expr {($sign ? 1 : -1) * (max($taps, 1) - 0.5) * $step}]
}
