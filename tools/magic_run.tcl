# Magic exits 0 after an error in a script it was given, so scripts run under catch here.
set script $::env(MAGIC_SCRIPT)
if {[catch {source $script} message options]} {
    puts stderr "$script: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
