# ============================================================================
# map.tcl   register design mapped onto the written cells
# ============================================================================
#
# utcap map sets the environment: UTCAP_DESIGN and UTCAP_TOP, UTCAP_CLOCK_GATE
# and UTCAP_STORAGE (written Liberty files, either list may be empty),
# UTCAP_DRIVER and UTCAP_INVERTER (the written inverter's file and cell) and
# UTCAP_INFO (a copy of the dfflibmap target list).

yosys read_verilog $::env(UTCAP_DESIGN)
yosys synth -top $::env(UTCAP_TOP)

# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------

yosys log "UTCAP clockgate begin"
if {[llength $::env(UTCAP_CLOCK_GATE)] > 0} {
    set arguments {}
    foreach path $::env(UTCAP_CLOCK_GATE) {
        lappend arguments -liberty $path
    }
    yosys debug clockgate {*}$arguments
}
yosys log "UTCAP clockgate end"

# ----------------------------------------------------------------------------
# Flops and latches
# ----------------------------------------------------------------------------

set liberty {}
foreach path $::env(UTCAP_STORAGE) {
    lappend liberty -liberty $path
}

# target list, with the reason for each cell that dfflibmap passes over
set targets {}
yosys log "UTCAP info begin"
if {[llength $liberty] > 0} {
    yosys tee -o $::env(UTCAP_INFO) debug dfflibmap -info {*}$liberty
    set stream [open $::env(UTCAP_INFO)]
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^\s+\\\S+ _(\S+)_ \(} $line -> type]} {
            lappend targets "\$_${type}_"
        }
    }
    close $stream
}
yosys log "UTCAP info end"

# Storage classes that dfflegalize can realise on each kind of target. The
# pass stops the run on any element that it cannot realise, so only classes
# with a target are handed to it and the rest stay internal to be counted.
set plain {t:$_DFF_?_ t:$_DFFE_??_ t:$_SDFF_???_ t:$_SDFFE_????_ t:$_SDFFCE_????_}
set reset {t:$_DFF_???_ t:$_DFFE_????_}
set both {t:$_DFFSR_???_ t:$_DFFSRE_????_}
set classes {}
set cells {}
foreach type $targets {
    lappend cells -cell $type 01
    switch -glob -- $type {
        {$_DFF_?_} - {$_DFFE_??_} {
            lappend classes {*}$plain
        }
        {$_DFF_???_} - {$_DFFE_????_} {
            lappend classes {*}$plain {*}$reset
        }
        {$_DFFSR_???_} - {$_DFFSRE_????_} {
            lappend classes {*}$plain {*}$reset {*}$both
        }
        {$_DLATCH_?_} {
            lappend classes {t:$_DLATCH_?_}
        }
        {$_DLATCH_???_} {
            lappend classes {t:$_DLATCH_?_} {t:$_DLATCH_???_}
        }
        {$_DLATCHSR_???_} {
            lappend classes {t:$_DLATCH_?_} {t:$_DLATCH_???_} {t:$_DLATCHSR_???_}
        }
    }
}
if {[llength $classes] > 0} {
    yosys dfflegalize {*}$cells {*}[lsort -unique $classes]
    yosys dfflibmap -map-only {*}$liberty
}

# ----------------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------------

# abc refuses a library of one cell class, so each $_NOT_ takes the written
# inverter's type. hierarchy -check stops the run unless its pins are A and Y.
yosys read_liberty -lib $::env(UTCAP_DRIVER) {*}$::env(UTCAP_CLOCK_GATE) {*}$::env(UTCAP_STORAGE)
yosys chtype -map {$_NOT_} $::env(UTCAP_INVERTER)
yosys opt_clean
yosys hierarchy -check

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

yosys log "UTCAP stat begin"
yosys stat
yosys log "UTCAP stat end"
