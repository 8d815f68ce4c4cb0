# ----------------------------------------------------------------------
# plain_run.tcl   One ngspice run of a test's deck
# ----------------------------------------------------------------------
# The caller has sourced char/files.tcl and sets `folder`, under which
# each deck runs in a folder of its own name.

# Runs a deck in its own folder and returns the path of its log and the
# values it echoed as "@@ name value" lines, by name.
proc Run {name text} {
    global folder
    set dir [file join $folder $name]
    file mkdir $dir
    files::write_text [file join $dir deck.sp] $text
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    cd $dir
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec ngspice -b -o run.log deck.sp 2>@1} message]
    cd $here
    set log [file join $dir run.log]
    if {$failed || ![file readable $log]} {
        error "ngspice failed on [file join $dir deck.sp]: $message"
    }
    set values {}
    foreach line [split [files::read_text $log] \n] {
        if {[regexp {^@@ (\S+) (\S*)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return [list $log $values]
}
