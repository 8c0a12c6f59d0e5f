namespace eval printed {}

# one finite number, which Tcl's own test would stretch to nan and inf
proc printed::is_number {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs($value)}} magnitude] && $magnitude < 1e300}
}

# Picks the named "name = value" figures out of a tool's output. An error
# line, a figure printed twice, a value that is not one finite number or a
# missing figure fails the run.
proc printed::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|fatal)\M} $line]} {
            error "reported: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        if {![is_number $value]} {
            error "$name is not a number: '$value'"
        }
        dict set figures $name $value
    }

    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$name missing from the output"
        }
    }
    return $figures
}
