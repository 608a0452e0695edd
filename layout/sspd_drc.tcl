# ==============================================================================
# sspd_drc.tcl        Magic's full IHP rules on the drawn sspd
# ==============================================================================
gds readonly true
gds read build/layout/sspd.gds
load sspd
select top cell
drc style drc(full)
drc on
drc check
drc catchup

set why [drc listall why]
foreach {rule boxes} $why {
    foreach box $boxes { puts "MAGIC_DRC $rule at $box" }
}
puts "MAGIC_DRC_COUNT [drc list count total]"
quit -noprompt
