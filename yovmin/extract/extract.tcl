# Magic 8.3 batch extraction of one kit cell, run by yovmin.extract.magic.
#   magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl   (cwd = build work dir)
# Env: YOVMIN_CELL (full kit name).  Writes <cell>.spice in the cwd: the layout's
# devices with R (extresist) and C (cthresh 0) parasitics.  `extract do local` keeps the
# .ext/.sim/.res.ext files in the cwd instead of beside the kit's .mag.
# With -noconsole a Tcl error stops the script silently with exit 0, so every step is
# caught and reported as "YOVMIN_FAIL <step>: <message>"; "YOVMIN_DONE" marks success.

set cell $::env(YOVMIN_CELL)

proc step {name body} {
    if {[catch {uplevel 1 $body} msg]} {
        puts "YOVMIN_FAIL $name: $msg"
        quit -noprompt
    }
}

step load {
    load $cell -fail
    if {[lsearch -exact [cellname list top] $cell] < 0} {
        error "cell $cell not found on the magic search path"
    }
}
step extract {
    select top cell
    extract do local
    extract all
}
step extresist {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}
step rc_netlist {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}.spice
}
puts "YOVMIN_DONE $cell"
quit -noprompt
