# The tester's fit, shared by the trim bench and the trim sweep on the model

# DAC current table, I(0) = 1, 42/41 a code as the DAC's bits are drawn
proc current {code} {
    return [expr {pow(42.0 / 41.0, $code)}]
}

# f0^2 = A + B*I(code) through two counts, then the code nearest the target: the
# chosen code and its predicted f0, or nothing where no code has a positive f0^2
proc trim_fit {first_code first second_code second target} {
    set frequency($first_code) $first
    set frequency($second_code) $second
    lassign [lsort -integer [list $first_code $second_code]] low high
    set slope [expr {($frequency($high)**2 - $frequency($low)**2) / ([current $high] - [current $low])}]
    set offset [expr {$frequency($low)**2 - $slope * [current $low]}]
    set best -1
    for {set code 0} {$code < 64} {incr code} {
        set square [expr {$offset + $slope * [current $code]}]
        if {$square <= 0} continue
        set miss [expr {abs(sqrt($square) - $target)}]
        if {$best < 0 || $miss < $best_miss} {
            set best $code
            set best_miss $miss
        }
    }
    if {$best < 0} {
        return {}
    }
    return [list $best [expr {sqrt($offset + $slope * [current $best])}]]
}
