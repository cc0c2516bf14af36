# Helpers of the Magic case scripts: what a call left behind

proc painted {cell} {
    load $cell -silent
    select top cell
    set values [box values]
    # an empty cell reports a 1 x 1 box
    expr {([lindex $values 2] - [lindex $values 0]) * ([lindex $values 3] - [lindex $values 1]) > 1}
}

proc attempt {label script} {
    set before [cellname list allcells]
    set code [catch {uplevel #0 $script} message]
    set after [cellname list allcells]
    set new [lmap cell $after {expr {$cell in $before ? [continue] : $cell}}]
    puts "CASE $label code=$code new={$new} message={$message}"
}
