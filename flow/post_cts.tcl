# The free-running clock runs in power-down, so nothing is buffered between the clk pin and
# the first clock gate: the 13 buffers that the tree builder put there toggled at the clock
# rate and drew about 59 uA at the fast corner, six times the power-down budget.
proc free_running_clock_buffers {} {
    set found {}
    set nets [list [[ord::get_db_block] findNet clk]]
    while {[llength $nets] > 0} {
        set net [lindex $nets 0]
        set nets [lrange $nets 1 end]
        foreach iterm [$net getITerms] {
            if {![$iterm isInputSignal]} { continue }
            set inst [$iterm getInst]
            if {[string match "sg13g2_buf_*" [[$inst getMaster] getName]]} {
                lappend found [$inst getName]
                lappend nets [[$inst findITerm X] getNet]
            }
        }
    }
    return $found
}
set free_buffers [free_running_clock_buffers]
puts "free-running clock buffers removed: [llength $free_buffers]"
# remove_buffers given no instance takes every buffer of the design, so it is called only
# when there is one to remove.
if {[llength $free_buffers] > 0} {
    remove_buffers {*}$free_buffers
}

# The SDC is read again once the tree is built, so the port delays see the propagated clock
# before timing repair. The flow has unset SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
