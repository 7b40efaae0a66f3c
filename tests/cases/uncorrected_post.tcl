# =============================================================================
# uncorrected_post.tcl  passes on what the known-answer deck printed
# =============================================================================
set channel [open [file join $env(SIGNOFF_DIR) mode.txt] r]
puts -nonewline [read $channel]
close $channel
