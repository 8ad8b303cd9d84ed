# ----------------------------------------------------------------------------
# core_cells.tcl   Kit device and isolation-ring cells for the core
# ----------------------------------------------------------------------------
# Reads the cell list named by CELL_LIST and writes one GDS a cell into
# CELL_DIR. A line is either
#   device NAME MODEL KEY VALUE ...
#   ring   NAME WIDTH HEIGHT TAP

proc place_device {model params} {
    set params [dict merge [sky130::${model}_defaults] $params]
    set params [sky130::${model}_check $params]
    box values 0 0 0 0
    sky130::${model}_draw $params
}

proc finish {name} {
    global cell_dir errors
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "DRC $name: $why"
    }
    puts "DRC $name: $count errors"
    incr errors $count
    gds write $cell_dir/$name.gds
}

# The ring's last paint is the deep n-well over its whole area, so the
# devices placed inside it later keep their own well type.
proc make_ring {name width height tap} {
    load $name -silent
    set ring [dict merge $sky130::ruleset [dict create \
        plus_diff_type $tap plus_contact_type [string map {sd sc} $tap] \
        guard_sub_type nwell guard_sub_surround 0.63 sub_type dnwell sub_surround 0.23 \
        full_metal 1 viagb 100 viagt 100 viagl 0 viagr 0]]
    box values 0 0 0 0
    sky130::guard_ring $width $height $ring
    finish $name
}

# cell list
set cell_dir $env(CELL_DIR)
set errors 0
gds compress 0
snap internal

set list [open $env(CELL_LIST)]
while {[gets $list line] >= 0} {
    set words [split [string trim $line]]
    switch -- [lindex $words 0] {
        device {
            load [lindex $words 1] -silent
            place_device [lindex $words 2] [lrange $words 3 end]
            finish [lindex $words 1]
        }
        ring {
            make_ring {*}[lrange $words 1 end]
        }
        "" {}
        default {
            puts "core_cells: unknown line: $line"
            exit 1
        }
    }
}
close $list

if {$errors > 0} {
    puts "core_cells: $errors DRC errors in the generated cells"
    exit 1
}
quit -noprompt
