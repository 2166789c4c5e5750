namespace eval numbers {}

# string is double takes nan and inf, which no figure, sample or fitted value may be
proc numbers::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}]
}
