puts stderr "refused: type [dict get $argv -type] is not sized here"
exit 1
