# ----------------------------------------------------------------------------
# constraint_sigma.tcl    OpenSTA setup check under constraint sigma tables
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]

proc fail {reason} {
    puts stderr "constraint_sigma: $reason"
    exit 1
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Settings come from the environment, as for lvf_load.tcl, so that the check runs as
#   FANOS_LVF_LIBRARY=lib/hot125/sky130_fd_sc_hd__dfrtp_1.lib sta -no_splash -exit sta/constraint_sigma.tcl
#
#   FANOS_LVF_LIBRARY             library holding sky130_fd_sc_hd__dfrtp_1, required
#   FANOS_LVF_QUANTILE            sigma multiple n, 3 by default
#   FANOS_LVF_CLOCK_TRANSITION    clock slew in ns at both CLK pins, 0.2 by default

set period  2.0
set cell    sky130_fd_sc_hd__dfrtp_1
set module  constraint_sigma
set capture capture

if {![info exists ::env(FANOS_LVF_LIBRARY)] || $::env(FANOS_LVF_LIBRARY) eq ""} {
    fail "FANOS_LVF_LIBRARY is not set"
}
set library [file normalize $::env(FANOS_LVF_LIBRARY)]
if {![file isfile $library]} {
    fail "library $library not found"
}
if {![file readable $library]} {
    fail "library $library not readable"
}

set quantile 3.0
if {[info exists ::env(FANOS_LVF_QUANTILE)]} {
    set quantile $::env(FANOS_LVF_QUANTILE)
    if {![string is double -strict $quantile] || $quantile <= 0} {
        fail "FANOS_LVF_QUANTILE '$quantile' is not a positive number"
    }
}

set transition 0.2
if {[info exists ::env(FANOS_LVF_CLOCK_TRANSITION)]} {
    set transition $::env(FANOS_LVF_CLOCK_TRANSITION)
    if {![string is double -strict $transition] || $transition <= 0} {
        fail "FANOS_LVF_CLOCK_TRANSITION '$transition' is not a positive number"
    }
}

# ----------------------------------------------------------------------------
# Library reading, no warning allowed
# ----------------------------------------------------------------------------

set problem [liberty_read::read_quietly $library]
if {$problem ne ""} {
    fail $problem
}
if {[get_lib_cells -quiet */$cell] eq ""} {
    fail "library $library holds no $cell"
}

# ----------------------------------------------------------------------------
# Design and POCV
# ----------------------------------------------------------------------------

# Mode set before linking
sta::set_pocv_mode normal
if {[sta::pocv_mode] ne "normal"} {
    fail "sta::set_pocv_mode normal left the mode at [sta::pocv_mode]"
}
sta::set_pocv_quantile $quantile

read_verilog [file join $here constraint_sigma.v]
if {[catch {link_design $module} linked] || !$linked} {
    fail "module $module did not link against $library"
}

# An ideal clock's slew reaches the checks but not the CLK pins' vertices, so
# the clock is propagated from a port slew that the CLK pins then show.
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $transition [get_ports clk]

# ----------------------------------------------------------------------------
# Setup check at the capture flop
# ----------------------------------------------------------------------------

proc slew_at {name edge} {
    set vertices [[get_pins $name] vertices]
    if {[llength $vertices] != 1} {
        fail "pin $name has [llength $vertices] timing vertices, not one"
    }
    return [expr {[[lindex $vertices 0] slew $edge max] * 1e9}]
}

# OpenSTA 3.1.0 takes the sigma of a POCV slack three ways: report_checks
# subtracts n sigma, the path end's slack and worst_slack add it, and the
# slack property leaves it out. Each is printed, and report_checks is the
# one signed off. A later path search frees the path ends of an earlier
# one, so report_checks runs before find_timing_paths.
foreach edge {rise fall} {
    sta::redirect_string_begin
    report_checks -path_delay max -${edge}_to [get_pins $capture/D] -format full -digits 9
    set report [sta::redirect_string_end]
    if {![regexp -line {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $report -> slack]} {
        fail "no setup path to $capture/D $edge"
    }

    set ends [find_timing_paths -path_delay max -${edge}_to [get_pins $capture/D]]
    set end [lindex $ends 0]
    if {$end eq "" || ![$end is_check] || [$end check_role] ne "setup"} {
        fail "no setup path to $capture/D $edge"
    }

    # The slack property comes back rounded to six decimals.
    set check       [expr {[$end margin] * 1e9}]
    set end_slack   [expr {[$end slack] * 1e9}]
    set property    [get_property $end slack]
    set arrival     [expr {[$end data_arrival_time] * 1e9}]
    set related     [slew_at $capture/CLK rise]
    set constrained [slew_at $capture/D $edge]
    puts [format "constraint_sigma: %s setup slack %.9f ns, check %.9f ns,\
                  path end slack %.9f ns, property slack %s ns, arrival %.9f ns,\
                  CLK slew %.9f ns, D slew %.9f ns" \
              $edge $slack $check $end_slack $property $arrival $related $constrained]
}
puts "constraint_sigma: $library passed at n = $quantile, clock slew $transition ns"
