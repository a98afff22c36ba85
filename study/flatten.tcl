namespace eval flatten {}

# EXTRACTION
# Magic extracts a flattened copy of the cell, so that every device line
# and node carries the top cell's net names; options go before "extract
# all". A Tcl error ends Magic's script without a status, so only the
# marker line and the .ext file show that it ran.
proc flatten::extract {magicrc layout cell folder {options {}}} {
    set layout [file normalize $layout]
    if {[file extension $layout] eq ".mag"} {
        if {![file exists [file join [file dirname $layout] $cell.mag]]} {error "no cell $cell beside $layout"}
        set reading [list [list addpath [file dirname $layout]]]
    } else {
        set reading [list [list gds read $layout] \
            "if {\[cellname list exists [list $cell]\] eq \"0\"} {error [list "no cell $cell in $layout"]}"]
    }
    set flat ${cell}_flat
    set steps [concat {"crashbackups stop" "drc off"} $reading \
        [list [list load $cell] "select top cell" [list flatten $flat] [list load $flat]] $options [list "extract all"]]
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder extract.tcl] w]
    puts $handle "if {\[catch {"
    foreach step $steps {puts $handle "    $step"}
    puts $handle "} message\]} {puts \"flatten-magic: \$message\"} else {puts \"flatten-magic: extracted\"}"
    puts $handle "quit -noprompt"
    close $handle

    # Magic writes its .ext files into the folder it runs in.
    set log [file join $folder magic.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $magicrc extract.tcl < /dev/null > $log 2>@1}]
    } finally {
        cd $here
    }
    set text ""
    if {[file readable $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    set ext [file join $folder $flat.ext]
    if {$status || ![regexp -line {^flatten-magic: extracted$} $text] || ![file exists $ext]} {
        set reason "no marker line"
        regexp -line {^flatten-magic: (.*)$} $text -> reason
        error "Magic did not extract $cell from $layout: $reason (see $log)"
    }
    return $ext
}
