# ----------------------------------------------------------------------------
# lvf_transition.tcl    OpenSTA uses a library's transition sigma tables
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]

proc fail {reason} {
    puts stderr "lvf_transition: $reason"
    exit 1
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Settings come from the environment, as for lvf_load.tcl, so that the check runs as
#   FANOS_LVF_LIBRARY=build/lib/fanos_hot125.lib sta -no_splash -exit sta/lvf_transition.tcl
#
#   FANOS_LVF_LIBRARY    library to check, required, holding sky130_fd_sc_hd__inv_1
#                        for the second stage
#   FANOS_LVF_CELL       first stage, sky130_fd_sc_hd__inv_1 (default) or
#                        sky130_fd_sc_hd__dlxtn_1
#   FANOS_LVF_POINT      grid point as positions in the sigma index, "1 2" by default
#   FANOS_LVF_QUANTILE   sigma multiple n, 3 by default
#   FANOS_LVF_EXPECTED   first-stage slews in ns that replace those worked out
#                        from the library, as pairs such as "normal_rise_late 0.0573"

set tolerance 0.0001

# Cell, design module, from port, input pin, output pin
set stages {
    sky130_fd_sc_hd__inv_1   {lvf_inv_stage   a      A      Y}
    sky130_fd_sc_hd__dlxtn_1 {lvf_latch_stage gate_n GATE_N Q}
}
set receiver     sky130_fd_sc_hd__inv_1
set receiver_pin A
set sides        {late max early min}

if {![info exists ::env(FANOS_LVF_LIBRARY)] || $::env(FANOS_LVF_LIBRARY) eq ""} {
    fail "FANOS_LVF_LIBRARY is not set"
}
set library [file normalize $::env(FANOS_LVF_LIBRARY)]
if {![file isfile $library]} {
    fail "library $library not found"
}

set cell sky130_fd_sc_hd__inv_1
if {[info exists ::env(FANOS_LVF_CELL)] && $::env(FANOS_LVF_CELL) ne ""} {
    set cell $::env(FANOS_LVF_CELL)
}
if {![dict exists $stages $cell]} {
    fail "cell $cell has no two-stage path: accepted [join [dict keys $stages] {, }]"
}
lassign [dict get $stages $cell] module from_port input output

set point {1 2}
if {[info exists ::env(FANOS_LVF_POINT)]} {
    set point $::env(FANOS_LVF_POINT)
}
if {[llength $point] != 2 || ![string is integer -strict [lindex $point 0]]
    || ![string is integer -strict [lindex $point 1]]} {
    fail "FANOS_LVF_POINT '$point' is not two positions"
}

set quantile 3.0
if {[info exists ::env(FANOS_LVF_QUANTILE)]} {
    set quantile $::env(FANOS_LVF_QUANTILE)
    if {![string is double -strict $quantile] || $quantile <= 0} {
        fail "FANOS_LVF_QUANTILE '$quantile' is not a positive number"
    }
}

set replaced {}
if {[info exists ::env(FANOS_LVF_EXPECTED)]} {
    set replaced $::env(FANOS_LVF_EXPECTED)
    if {[llength $replaced] % 2} {
        fail "FANOS_LVF_EXPECTED '$replaced' is not a list of pairs"
    }
    foreach {key value} $replaced {
        if {![regexp {^(scalar|normal|skew_normal)_(rise|fall)_(late|early)$} $key]
            || ![string is double -strict $value]} {
            fail "FANOS_LVF_EXPECTED pair '$key $value' is not MODE_EDGE_SIDE and a number"
        }
    }
}

# ----------------------------------------------------------------------------
# Library reading, no warning allowed
# ----------------------------------------------------------------------------

set problem [liberty_read::read_quietly $library]
if {$problem ne ""} {
    fail $problem
}

# ----------------------------------------------------------------------------
# Table values at the grid point
# ----------------------------------------------------------------------------

if {[catch {liberty_read::parse_file $library} items]} {
    fail $items
}

proc cell_group {items library name} {
    set found {}
    foreach top [liberty_read::groups $items library] {
        lappend found {*}[liberty_read::groups [liberty_read::children $top] cell $name]
    }
    if {[llength $found] != 1} {
        fail "$library holds cell $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

set pins [liberty_read::groups [liberty_read::children \
                                    [cell_group $items $library $cell]] pin $output]
if {[llength $pins] != 1} {
    fail "cell $cell has no single pin $output"
}
set timing {}
foreach group [liberty_read::groups [liberty_read::children [lindex $pins 0]] timing] {
    if {[liberty_read::attribute $group related_pin] eq $input} {
        lappend timing $group
    }
}
if {[llength $timing] != 1} {
    fail "cell $cell pin $output has [llength $timing] timing groups from $input, not one"
}
set arc "$cell $input->$output"
set timing [liberty_read::children [lindex $timing 0]]

set expected {}
set nominals {}
foreach edge {rise fall} {
    set sigma_table [liberty_read::table_of $arc $timing ocv_sigma_${edge}_transition]
    lassign $point row column
    set slew [lindex [dict get $sigma_table index_1] $row]
    set load [lindex [dict get $sigma_table index_2] $column]
    if {$slew eq "" || $load eq ""} {
        fail "$arc: point $point lies outside the sigma index"
    }

    set values {}
    foreach {key name} [list nominal ${edge}_transition \
                            sigma ocv_sigma_${edge}_transition \
                            mean_shift ocv_mean_shift_${edge}_transition \
                            std_dev ocv_std_dev_${edge}_transition \
                            skewness ocv_skewness_${edge}_transition] {
        dict set values $key [liberty_read::value_at $arc $name [liberty_read::table_of $arc $timing $name] \
                                  $slew $load]
    }
    dict with values {}

    # OpenSTA 3.1.0 in normal mode takes ocv_std_dev over ocv_sigma when an
    # arc carries both, so the normal figures hold only while the two agree.
    # It places the early skew_normal slew the same corrected quantile below
    # the shifted mean, so the skewness widens both sides.
    set corrected [expr {$quantile + ($quantile ** 2 - 1) * $skewness / 6.0}]
    dict set expected scalar_${edge}_late       $nominal
    dict set expected scalar_${edge}_early      $nominal
    dict set expected normal_${edge}_late       [expr {$nominal + $quantile * $sigma}]
    dict set expected normal_${edge}_early      [expr {$nominal - $quantile * $sigma}]
    dict set expected skew_normal_${edge}_late  \
        [expr {$nominal + $mean_shift + $corrected * $std_dev}]
    dict set expected skew_normal_${edge}_early \
        [expr {$nominal + $mean_shift - $corrected * $std_dev}]
    dict set nominals $edge $nominal
    set grid_slew $slew
    set grid_load $load
}
foreach {key value} $replaced {
    dict set expected $key $value
}

# Second-stage input capacitance
set capacitance 0.0
set receiver_pins [liberty_read::groups [liberty_read::children \
                       [cell_group $items $library $receiver]] pin $receiver_pin]
if {[llength $receiver_pins] != 1} {
    fail "cell $receiver has no single pin $receiver_pin"
}
foreach name {capacitance rise_capacitance fall_capacitance} {
    set value [liberty_read::attribute [lindex $receiver_pins 0] $name]
    if {[string is double -strict $value]} {
        set capacitance [expr {max($capacitance, $value)}]
    }
}
if {$grid_load <= $capacitance} {
    fail "$arc: load $grid_load pF at point $point lies at or below the\
          $receiver $receiver_pin capacitance of $capacitance pF"
}

# ----------------------------------------------------------------------------
# Slews in each mode
# ----------------------------------------------------------------------------

proc slew_at {name edge min_max} {
    set vertices [[get_pins $name] vertices]
    if {[llength $vertices] != 1} {
        fail "pin $name has [llength $vertices] timing vertices, not one"
    }
    return [expr {[[lindex $vertices 0] slew $edge $min_max] * 1e9}]
}

set design [file join $here lvf_transition.v]
foreach mode {scalar normal skew_normal} {

    # Mode set before linking
    sta::set_pocv_mode $mode
    if {[sta::pocv_mode] ne $mode} {
        fail "sta::set_pocv_mode $mode left the mode at [sta::pocv_mode]"
    }
    sta::set_pocv_quantile $quantile
    read_verilog $design
    if {![link_design $module]} {
        fail "module $module did not link against $library"
    }

    # The net load replaces the second stage's pin capacitance, so the first
    # stage sees the grid load on both edges.
    set_input_transition $grid_slew [get_ports $from_port]
    set_input_delay 0 [get_ports $from_port]
    set_load -subtract_pin_load $grid_load [get_nets stage]
    set_load $grid_load [get_ports y]

    # Timing update
    foreach edge {rise fall} {
        if {[find_timing_paths -unconstrained -${edge}_to [get_ports y]] eq ""} {
            fail "$arc: no $edge path through the second stage in $mode mode"
        }
    }

    foreach edge {rise fall} {
        set found {}
        set received {}
        foreach {side min_max} $sides {
            set slew [slew_at first/$output $edge $min_max]
            set want [dict get $expected ${mode}_${edge}_$side]
            set where [format "%s %s %s %s at %.7g ns, %.7g pF" \
                           $arc $edge $mode $side $grid_slew $grid_load]
            if {abs($slew - $want) > $tolerance} {
                fail [format "%s: first-stage slew %.7f ns, expected %.7f ns (%+.4f ps)" \
                          $where $slew $want [expr {($slew - $want) * 1e3}]]
            }
            dict set found $side $slew

            # OpenSTA 3.1.0 hands only the mean slew across a net without
            # parasitics, so the second stage sees the nominal slew in every mode.
            set slew [slew_at second/$receiver_pin $edge $min_max]
            set want [dict get $nominals $edge]
            if {abs($slew - $want) > $tolerance} {
                fail [format "%s: second-stage input slew %.7f ns, expected the\
                              nominal %.7f ns (%+.4f ps)" \
                          $where $slew $want [expr {($slew - $want) * 1e3}]]
            }
            set received $slew
        }
        puts [format "lvf_transition: %-12s %s %s %.7f:%.7f ns, expected %.7f:%.7f ns,\
                      second stage %.7f ns" \
                  $mode $arc $edge [dict get $found early] [dict get $found late] \
                  [dict get $expected ${mode}_${edge}_early] \
                  [dict get $expected ${mode}_${edge}_late] $received]
    }
}
puts "lvf_transition: $library passed at $grid_slew ns, $grid_load pF, n = $quantile"
