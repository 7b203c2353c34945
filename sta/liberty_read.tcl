# ----------------------------------------------------------------------------
# liberty_read.tcl    small Liberty reader for the OpenSTA checks
# ----------------------------------------------------------------------------

# A parsed library is a list of items, each one of
#   {group NAME ARGUMENTS ITEMS}
#   {simple NAME VALUE}
#   {complex NAME ARGUMENTS}
# with quotes removed from every value and argument.

namespace eval liberty_read {}

# ----------------------------------------------------------------------------
# Reading into OpenSTA
# ----------------------------------------------------------------------------

# OpenSTA reads the library, and a warning or error it prints counts as a
# failure. Returns the failure's one line, or an empty string.
proc liberty_read::read_quietly {library} {
    sta::redirect_string_begin
    set code [catch {read_liberty $library} message]
    set report [sta::redirect_string_end]
    if {$code} {
        return "read_liberty failed: [lindex [split $message \n] 0]"
    }
    foreach line [split $report \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            return "read_liberty: $line"
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

proc liberty_read::parse_file {path} {
    if {![file readable $path]} {
        error "library $path not readable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set position 0
    set items [liberty_read::body $path $tokens position 0]
    if {$position != [llength $tokens]} {
        error "$path: unbalanced braces"
    }
    return $items
}

proc liberty_read::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc liberty_read::body {path tokens position_name depth} {
    upvar $position_name position
    set items {}
    set count [llength $tokens]

    while {$position < $count} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            if {$depth == 0} {
                error "$path: closing brace outside any group"
            }
            incr position
            return $items
        }
        if {$name eq ";"} {
            incr position
            continue
        }
        if {[regexp {^[{}():,]$} $name]} {
            error "$path: unexpected '$name' after [llength $items] statements"
        }
        set next [lindex $tokens [expr {$position + 1}]]
        incr position 2

        # Simple attribute
        if {$next eq ":"} {
            set value {}
            while {$position < $count
                   && [lindex $tokens $position] ni {";" "\}"}} {
                lappend value [liberty_read::unquote [lindex $tokens $position]]
                incr position
            }
            lappend items [list simple $name [join $value " "]]
            continue
        }

        # Group or complex attribute
        if {$next ne "("} {
            error "$path: statement $name is neither attribute nor group"
        }
        set arguments {}
        while {$position < $count && [lindex $tokens $position] ne ")"} {
            set token [lindex $tokens $position]
            if {$token ne ","} {
                lappend arguments [liberty_read::unquote $token]
            }
            incr position
        }
        if {$position >= $count} {
            error "$path: $name has no closing parenthesis"
        }
        incr position
        if {[lindex $tokens $position] eq "\{"} {
            incr position
            set children [liberty_read::body $path $tokens position \
                              [expr {$depth + 1}]]
            lappend items [list group $name $arguments $children]
        } else {
            lappend items [list complex $name $arguments]
        }
    }
    if {$depth > 0} {
        error "$path: a group is not closed"
    }
    return $items
}

# ----------------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------------

proc liberty_read::groups {items name {argument ""}} {
    set found {}
    foreach item $items {
        lassign $item kind item_name arguments
        if {$kind eq "group" && $item_name eq $name
            && ($argument eq "" || [lindex $arguments 0] eq $argument)} {
            lappend found $item
        }
    }
    return $found
}

proc liberty_read::children {group} {
    return [lindex $group 3]
}

proc liberty_read::attribute {group name} {
    foreach item [liberty_read::children $group] {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return ""
}

proc liberty_read::complex {group name} {
    foreach item [liberty_read::children $group] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return {}
}

proc liberty_read::numbers {text} {
    set values {}
    foreach word [split $text ", "] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            error "'$word' is not a number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

# Index and values of one table group, as
#   {index_1 LIST index_2 LIST values ROWS}
proc liberty_read::table {group} {
    set name [lindex $group 1]
    set index_1 [liberty_read::numbers [join [liberty_read::complex $group index_1]]]
    set index_2 [liberty_read::numbers [join [liberty_read::complex $group index_2]]]
    if {$index_1 eq {} || $index_2 eq {}} {
        error "$name carries no index_1 and index_2 of its own"
    }
    set rows {}
    foreach row [liberty_read::complex $group values] {
        lappend rows [liberty_read::numbers $row]
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$name has [llength $rows] rows for [llength $index_1] points of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$name has a row of [llength $row] values for\
                   [llength $index_2] points of index_2"
        }
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

# Position of value in an index, within a part in 10^6
proc liberty_read::position {index value} {
    set position 0
    foreach point $index {
        if {abs($point - $value) <= 1e-6 * max(abs($value), 1e-12)} {
            return $position
        }
        incr position
    }
    return -1
}

# A timing group's table by name and its value at a grid point. Both stop
# through the fail of the script that sources this file.
proc liberty_read::table_of {arc timing name} {
    set groups [liberty_read::groups $timing $name]
    if {[llength $groups] != 1} {
        fail "$arc: $name missing"
    }
    if {[catch {liberty_read::table [lindex $groups 0]} table]} {
        fail "$arc: $table"
    }
    return $table
}

proc liberty_read::value_at {arc name table slew load} {
    set row [liberty_read::position [dict get $table index_1] $slew]
    set column [liberty_read::position [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        fail "$arc: $name has no grid point at $slew ns, $load pF"
    }
    return [lindex [dict get $table values] $row $column]
}
