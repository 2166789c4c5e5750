# the corners that the tool knows, the same as the locked limits
namespace eval corners {
    variable table {
        tt      {process tt vdd 1.80 temp 27  cap nom}
        ss_cold {process ss vdd 1.62 temp -40 cap high}
        ff_hot  {process ff vdd 1.98 temp 85  cap low}
        fs_cold {process fs vdd 1.62 temp -40 cap nom}
        sf_cold {process sf vdd 1.62 temp -40 cap nom}
        fs_hot  {process fs vdd 1.98 temp 85  cap nom}
    }
}

proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "corner $name is not known (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# thermal voltage kT/q at a temperature in degrees C
proc corners::vt {temp} {
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}
