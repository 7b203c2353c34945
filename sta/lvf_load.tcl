# ----------------------------------------------------------------------------
# lvf_load.tcl    OpenSTA reads and uses a library's LVF tables
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]

proc fail {reason} {
    puts stderr "lvf_load: $reason"
    exit 1
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Settings come from the environment, so that the check runs as
#   FANOS_LVF_LIBRARY=build/lib/fanos_hot125.lib sta -no_splash -exit sta/lvf_load.tcl
#
#   FANOS_LVF_LIBRARY    library to check, required
#   FANOS_LVF_CELL       sky130_fd_sc_hd__inv_1 (default) or sky130_fd_sc_hd__dlxtn_1
#   FANOS_LVF_POINT      grid point as positions in the sigma index, "1 2" by default
#   FANOS_LVF_QUANTILE   sigma multiple n, 3 by default
#   FANOS_LVF_EXPECTED   arrivals in ns that replace those worked out from the
#                        library, as pairs such as "normal_rise 0.2162"

set tolerance 0.0001

# Cell, design module, from port, to port, input pin, output pin
set paths {
    sky130_fd_sc_hd__inv_1   {lvf_inv   a      y A      Y}
    sky130_fd_sc_hd__dlxtn_1 {lvf_latch gate_n q GATE_N Q}
}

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
if {![dict exists $paths $cell]} {
    fail "cell $cell has no one-cell path: accepted [join [dict keys $paths] {, }]"
}
lassign [dict get $paths $cell] module from_port to_port input output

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
        if {![regexp {^(scalar|normal|skew_normal)_(rise|fall)$} $key]
            || ![string is double -strict $value]} {
            fail "FANOS_LVF_EXPECTED pair '$key $value' is not MODE_EDGE and a number"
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
set found {}
foreach top [liberty_read::groups $items library] {
    lappend found {*}[liberty_read::groups [liberty_read::children $top] cell $cell]
}
if {[llength $found] != 1} {
    fail "$library holds cell $cell [llength $found] times, not once"
}
set pins [liberty_read::groups [liberty_read::children [lindex $found 0]] pin $output]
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
foreach edge {rise fall} {
    set sigma_table [liberty_read::table_of $arc $timing ocv_sigma_cell_$edge]
    lassign $point row column
    set slew [lindex [dict get $sigma_table index_1] $row]
    set load [lindex [dict get $sigma_table index_2] $column]
    if {$slew eq "" || $load eq ""} {
        fail "$arc: point $point lies outside the sigma index"
    }

    set values {}
    foreach {key name} [list nominal cell_$edge sigma ocv_sigma_cell_$edge \
                            mean_shift ocv_mean_shift_cell_$edge \
                            std_dev ocv_std_dev_cell_$edge \
                            skewness ocv_skewness_cell_$edge] {
        dict set values $key [liberty_read::value_at $arc $name [liberty_read::table_of $arc $timing $name] \
                                  $slew $load]
    }
    dict with values {}

    # OpenSTA 3.1.0 takes the skew_normal quantile by the Cornish-Fisher
    # expansion n + (n^2 - 1) g / 6, so the skewness enters the arrival.
    set corrected [expr {$quantile + ($quantile ** 2 - 1) * $skewness / 6.0}]
    dict set expected scalar_$edge $nominal
    dict set expected normal_$edge [expr {$nominal + $quantile * $sigma}]
    dict set expected skew_normal_$edge \
        [expr {$nominal + $mean_shift + $corrected * $std_dev}]
    set grid_slew $slew
    set grid_load $load
}
foreach {key value} $replaced {
    dict set expected $key $value
}

# ----------------------------------------------------------------------------
# Arrivals in each mode
# ----------------------------------------------------------------------------

set design [file join $here .. designs lvf_path.v]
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
    set_input_transition $grid_slew [get_ports $from_port]
    set_load $grid_load [get_ports $to_port]
    set_input_delay 0 [get_ports $from_port]

    foreach edge {rise fall} {
        set paths [find_timing_paths -unconstrained -${edge}_to [get_ports $to_port]]
        set path [lindex $paths 0]
        if {$path eq ""} {
            fail "$arc: no $edge path to $to_port in $mode mode"
        }
        set arrival [expr {[$path data_arrival_time] * 1e9}]
        set want [dict get $expected ${mode}_$edge]
        if {abs($arrival - $want) > $tolerance} {
            set where [format "%s %s %s at %.7g ns, %.7g pF" \
                           $arc $edge $mode $grid_slew $grid_load]
            fail [format "%s: arrival %.7f ns, expected %.7f ns (%+.4f ps)" \
                      $where $arrival $want [expr {($arrival - $want) * 1e3}]]
        }
        puts [format "lvf_load: %-12s %s %s %.7f ns, expected %.7f ns" \
                  $mode $arc $edge $arrival $want]
    }
}
puts "lvf_load: $library passed at $grid_slew ns, $grid_load pF, n = $quantile"
