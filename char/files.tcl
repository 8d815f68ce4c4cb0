# ----------------------------------------------------------------------
# files.tcl   Text file reading and atomic writing
# ----------------------------------------------------------------------

namespace eval ::files {}

# The whole text of a file, or the error given when it can't be read.
proc ::files::read_text {file {message ""}} {
    if {$message eq ""} {
        set message "cannot read $file"
    }
    if {![file isfile $file] || ![file readable $file]} {
        error $message
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes through a temporary file, so a failed run leaves the old file.
proc ::files::write_text {file text} {
    set channel [open $file.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.tmp $file
}
